# Matching of the first VBN unit

The first VBN unit was nfet_01v8 W=5, L=15 with a U cell of W=2.5, L=10. The exc_10u row at tt with SENSE at 0 V and 30 samples gave a sigma of 0.81 % and |mean| + 3 sigma of 3.46 %, above the 3 % limit.

A scratch Monte Carlo run of 30 seeds at tt showed that the sigma of a plain 1:5 copy falls roughly as 1/L, almost independent of width: 0.66 % at W=5, L=15, 0.40 % at W=4, L=20, and 0.42 % to 0.53 % at W=1.5 to 2.5, L=20. The U cell ratio of 10 to 5 cells gave 0.52 % at W=2.5, L=10 and 0.40 % at W=3, L=12.

We chose W=2 L=20 for the VBN unit, which halves the VBN gate capacitance of W=4 L=20 and so shortens the wake-up, and W=3 L=12 for the U cell.
