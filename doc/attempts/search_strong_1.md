# search_strong_input, attempt 1: auto-zero of the q trials with damp high

Design: on top of temperature attempt 1, the stored level of every q trial is taken with damp high and q 0, and damp returns low when the probe code is applied. The Q reference lowers the tank's response to the input while the level is stored, so an oscillation just past the threshold should clear it sooner.

Run: `signoff sim` of the logic bench (run strong1), behavioural front end, 2 min 14 s of CPU.

Result: the strong input case reads Q 70.9 at ss_hot (q 158) and 110.4 at ff_cold (q 68, found at 64 and leaned up by 4). Every other case passed, so the bench read 0 failures and 1 listed miss (strong input at ff_cold).

Reading: the found code at ff_cold fell from 69 to 64 against a threshold of 58. Damp high lowers the input's share of the stored level by only some 14 % in amplitude, and the auto-zero still ends near a crossing in one of the two watches. The upward lean of temperature attempt 1 then adds 4 codes to a code that is already past the threshold.

Reverted.
