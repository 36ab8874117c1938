# rbl_at_strobe, attempt 2: a low-voltage cascode on the OTA's PMOS load

Row: rbl_at_strobe (read bit line within 10 mV of VREF at every strobe of a blown bit).

- Change: a PMOS low-voltage cascode on the mirror load of the long-channel pair of attempt 1.
- Run: clamp_op at all five corners (benches/clamp_op.sp through benches/review.toml), in a
  scratch copy of the repository; not committed.
- Result: |V(RBL) - VREF| 3 to 12 mV over the corners: the cascode raises the load's output
  resistance, but the pair's own drain-voltage imbalance (the diode side at VDDA - Vsg, the
  output at the clamp gate) remains and the NMOS pair's gds sets the gain.
- Outcome: not kept.
