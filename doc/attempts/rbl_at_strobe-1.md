# rbl_at_strobe, attempt 1: a longer pair and load in the five-transistor OTA

Row: rbl_at_strobe (read bit line within 10 mV of VREF at every strobe of a blown bit).

- Change: the ota5t input pair and its PMOS mirror load drawn at L = 2 um, then at 4 um; the
  rest of the read clamp as committed.
- Run: clamp_op at all five corners (benches/clamp_op.sp through benches/review.toml), in a
  scratch copy of the repository; not committed.
- Result: OTA gain 25 to 31; |V(RBL) - VREF| at threshold 6 to 11 mV at ff_hot and -6 to -9 mV
  at ss_cold; at fs_hot the load left saturation. The error is (V(OUT) - V(DP)) / A, and the
  output must follow the clamp gate over about 0.6 V, so the gain of about 60 that 10 mV needs
  is not reached.
- Outcome: not kept.
