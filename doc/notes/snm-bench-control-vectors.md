# Second sweep of the SNM deck lost its range

The SNM deck reads the supply after an operating point and sweeps each storage node from 0 to that value. The first sweep ran, but the second failed with "&top: no such variable", so only one transfer curve was written.

A vector made with let belongs to the plot that was current when it was made, and each dc command opens a new plot, so the vector was out of reach by the second sweep. The deck now copies the range into control-language variables with set, which belong to no plot.
