# ngspice control block read a comparison as a redirect

In the first rf_ctrl timing deck, a line such as `if t50 > last50` in the .control block wrote a file named after the right-hand side and the comparison was lost. The same deck could not form `v(le)/vs`, because `le` is the less-or-equal operator of the control language.

We use the word operators (gt, lt, ge, le) in every control expression, and the bench names the net on the le pin col_le so that its vector can be used in expressions.
