Second design review: cases that held
=====================================

Five cases were raised by reading the plan and the specification (no simulation). Each one
below held for the plan; the line under it says what the project now does about it and which
run or test shows it. Figures are in doc/review.md and the README's table of results.

1. The read pattern never showed that rows 0, 7 and 15 can be selected
----------------------------------------------------------------------
Pattern A opens every fuse of rows 0, 7 and 15, so a word line of those rows that is never
driven, or two swapped rows, still reads as expected, and an intact bit 0 right after wake-up
is never read. Now: a second whole-circuit read, bench ``read_b`` (pattern B,
``benches/patterns/read_b.csv``), gives every row its own 4-bit word, mixed words on rows 0, 7
and 15, and an intact bit 0. The project row ``read_rows`` holds its ``bit_errors`` at 0 at every
corner, beside the locked ``read`` row on pattern A.

2. No minimum clock low time
----------------------------
The address changes on the falling edge and the strobe comes on the rising edge, so the column
gap and the settling must fit inside the low phase, which the plan did not bound. Now: CLK must
stay low for at least 48 ns (Pins, datasheet). Every bench that clocks the read path runs at that
shortest low phase (48 ns low, 52 ns high). The project rows ``column_gap`` (5 ns or more),
``column_gap_max`` (15 ns or less) and ``settle_time`` (35 ns or more from the end of each gap to
its strobe, the settling budget of the plan) are read off the whole-circuit read at every corner.
A first choice of 45 ns left 34.0 ns at ss_cold, where the gap is longest (10.3 ns).

3. The settling budget allowed a threshold shift that row 7 does not
-------------------------------------------------------------------
A decision that starts from the blown side and is strobed before the sense node settles moves the
threshold, which the model's static equation would not show. Now: the threshold bench finds the
strobed threshold (after an intact and after an open bit, at the 48 ns low phase) and the static
one (a DC sweep to V(SN) = V(PG)); the project row ``strobe_shift`` holds the larger difference to
2% or less at every corner: 0.26% (ff_hot) to 0.85% (fs_hot), 0.83% at tt (threshold, full
sign-off run, schematic).

4. Signed error figures would pass any negative error
-----------------------------------------------------
A ratio of 3.90 gives a signed error of -2.5%, which meets a maximum of 0.5%. Now:
``mirror.ratio_error_pct`` is the magnitude ``|100 (ratio / 4 - 1)|`` (the signed value is printed
beside it under another name), and the measurement code's ``shift_pct`` is a magnitude; the
tests feed both a negative and a positive error that must exceed the limit. The model's
``model_error_pct`` will be defined the same way when the model is built.

5. No defined reset when the supply rises with PD low
-----------------------------------------------------
With no reset pin and no PD edge, the flops start in random states. Now: PD high is the
asynchronous reset of every sequencer flop, READY and Q included, with or without a clock, and
Pins requires PD to be held high until both supplies are valid. The Icarus reset bench holds
CLK stopped while PD rises and checks that READY, Q and every output are cleared and known.
