# search_strong_input, attempt 2: a level check ahead of the q trials

Design: before the first q trial the search stores the quiet level with q 0 and damp low and watches the slicer for 64 clocks at the top threshold (32 mV), twice, with the second auto-zero 8 clocks later in the sweep. Any rising edge marks the input as strong. With a strong input the q trials store their level with damp high (as in strong attempt 1), and the found code is held without the lean of temperature attempt 1, because a strong input already lands the search past the threshold. The check adds 2.2 us to every search. A -60 dBm input gives at most 16 mV at q 0 (ff_cold), so it is never marked strong, and -30 dBm gives some 700 mV.

Run: `signoff sim` of the logic bench (run strong2), behavioural front end, 2 min 12 s of CPU.

Result: the strong input case reads Q 73.4 at ss_hot (q 160) and 65.3 at ff_cold (q 56). Both pass. Every other case passed, including the 20 K steps (Q 90.7 at ss_hot, 64.1 at ff_cold). The bench printed 1 failure, the listed miss that now passes, and 0 listed misses. With the case taken off the list the bench reads 0 failures and 0 listed misses (run final).

Reading: the stored level now carries less of the input, and the found code is no longer pushed further from the threshold. The outcome still depends on where in the sweep the search starts. Started at 11 points of the subcarrier period, the strong input case passed 11 times at tt, ss_hot and ff_cold (Q 63.0 to 94.2 at ff_cold) and 10 times at ss_cold, where one start found q 153 and read Q 102.0. From the same starts, temperature attempt 1 alone failed twice at tt (Q 102.6), six times at ff_cold and at the same start at ss_cold. At ff_cold the tune search now wanders once before it centres, so the case takes 61.3 us instead of 22.3 us.

Kept.
