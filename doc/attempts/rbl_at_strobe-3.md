# rbl_at_strobe, attempt 3: telescopic and folded-cascode OTAs

Row: rbl_at_strobe (read bit line within 10 mV of VREF at every strobe of a blown bit).

- Change: the read clamp's OTA replaced by (a) a telescopic OTA with NMOS cascodes and (b) a
  folded cascode (PMOS fold, NMOS low-voltage cascode mirror).
- Run: clamp_op at all five corners (benches/clamp_op.sp through benches/review.toml), in a
  scratch copy of the repository; not committed.
- Result: under 1 mV at tt (folded: -0.6 mV). The telescopic OTA's NMOS cascode has no headroom
  under the clamp gate at the hot corners (5 mV at ff_hot, cascode in triode); the folded
  cascode adds about 40 uA to the load, near the 320 uA row. The architecture's read clamp is a
  five-transistor OTA behind two matched PMOS followers, the same cell in both clamps.
- Outcome: not kept; the five-transistor OTA stays. Best figure of the committed design: the
  read bench's rbl_err_mv, 32.7 mV at ff_hot and 24.9 mV at fs_hot, met at tt, ss_cold and
  sf_cold.
