# TTE sweep higher at 70 C than at 0 C

In the TTE sweep on the design of commit 538b370 (model, sample 77) the 256-bit figure at 0.4 V read 7.5e20 years at 0 C, 7.9e22 at 25 C and 1.0e25 at 70 C, against the physics of a thermally driven escape. Every one of these figures is a lower bound, and the order comes from the bounds, not from the cell.

We walked the 0.4 V points again from their rate tables with the sweep's settings and looked at each stage. At all three temperatures 34 of the 60 stages are censored, stages 2 to 35, and every stage past 35 crosses. A censored stage enters Eq. 4 with M + 1 = B / ln(20 k), about 15 for a budget B of 100 exits and k = 34, whatever the temperature, so 40 of the figure's decades are set by the budget. Near the saddle a loop exit takes longer, and the deepest censored stages ran out of their step limit (2,000 steps an exit of the budget) before their 100 exits. At 0 C eleven stages stopped early, the last after 17 exits, and at 70 C three, the last after 57. A stage bound on fewer exits is weaker in proportion, which took 3.7 decades off the 0 C figure and 0.4 off the 70 C one.

The sweep now allows 20,000 steps an exit of the budget (the slowest exit seen was 11,063 steps, at 0.4 V and 0 C), and every censored stage past the first, at every point of the sweep, then takes its whole budget. The bench keeps 2,000, since its walk stops near stage 21 of 90, where an exit takes under 500 steps. The sweep's run time stayed under a minute.

The 0.4 V figures of sample 77's own seed are then 3.9e24, 8.0e24 and 2.7e25 years. The 34 censored stages give the same factor at every temperature, and what is left is single draws: stage 36 crossed at its first attempt at 0 C and after 27 loop exits at 70 C, which alone puts 1.4 decades on the 70 C figure. The time to reach stage 1 runs the other way (1.5e-5 s at 0 C, 3.6e-6 s at 70 C).

One seed a point cannot order the temperatures. Stage 1 and every crossed stage enter Eq. 4 as one walk's draw, and only the censored stages are bounded at 95 %, so the figure of one point spreads by decades from seed to seed. The sweep now walks every point with 11 fixed seeds from the same rate table and gives their median, smallest and largest figure. Over those 11 seeds the 0.4 V figure spans 2.0 decades at 0 C and 2.4 at 70 C, and the medians order as a thermally driven escape should: 1.2e26 years at 0 C against 1.6e24 at 70 C, 1.9 decades apart. Seed 77 alone is the smallest of the 11 at 0 C.

The sweep also named its run folders with one decimal of vret, so 0.14, 0.16 and 0.18 V shared one folder, as did 0.20 and 0.25 V, and only the last supply's rate table and deck were kept. The figures were not touched, since each point reads back its own table before the next is written. The folders now carry two decimals.
