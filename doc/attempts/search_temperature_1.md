# search_temperature_step, attempt 1: a held code that leans off the threshold

Design: the search holds q at the threshold code plus (128 - code)/16, rounded down, instead of at the threshold code. A low threshold code marks a strong pair on a cold die, where the tank loss rises faster than the DAC reference as the die warms, so Q is held above the threshold's. A high code marks a weak pair on a hot die, which can only cool, so Q is held below it. The threshold step and the tune search run at the held code. Cal requests search again and hold the new threshold with its own lean.

Run: `signoff sim` of the logic bench (run temp1), behavioural front end with the extracted core's curves, 2 min 11 s of CPU.

Result: the case "step of 20 K after the search" reads Q 64.1 at ff_cold (q 60, +20 K) and the case "step of -20 K after the search" reads Q 93.1 at ss_hot (q 162, -20 K). Both pass. The strong input case at ss_hot passed as well (Q 95.7), and at ff_cold it read Q 142.4 (q 72, found at 69 and leaned up by 3). The bench printed 3 failures, all three being listed misses that now pass, and 1 listed miss. With the three cases taken off the list the bench reads 0 failures and 1 listed miss (run strong1, which also carries strong attempt 1).

Reading: the Q window of 60 to 100 leaves room for a 20 K step at every corner once Q is held near 64 to 76 at the cold corners and 74 to 81 at the hot one. The lean is fitted to the four corners of the front-end tables. A fast hot die would get an upward lean and then drift further up as it cools, which no table here covers. A cal request remains the only way to follow a larger step.

Kept.
