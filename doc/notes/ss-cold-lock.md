# At ss_cold the cores do not lock in quadrature

- **What failed:** the mode bench at ss_cold (`python3 -m pushpush.mode --corner ss_cold`,
  2026-12-21): all six starts invalid. One core starts (about 1 V) while the other stays near
  zero, or both end 180 degrees apart (X - Y and the output at a few mV); run to 40 ns, two starts
  locked at 180 degrees. tt at 1.08 V locks after 5 ns, tt at -20 C had not locked at 20 ns.
- **Cause (found so far):** cold and low supply weaken the pull out of the 180-degree state and
  favour one core taking the tail current; at ss_cold X sits at 0.37 V before start-up, so Mc
  (VDS about 0.25 V above its 40 ohm Rs) is near triode while the cores grow. Not yet understood
  in full.
- **Attempts (all at ss_cold, mid band, R = 1, seed 1, 20 ns, probe of the whole IP):**
  1. k = 0.6 -> 0.9 (Cc 0.17 -> 0.98 pF): both cores oscillate, never lock (spread 36 deg).
  2. Rb 2 kOhm -> 200 ohm (faster gate bias), and separately Mc 84 -> 168 um (gm 24 -> 31 mS):
     core I dead in both (A_I 0.94 V unlocked; 0.0 V).
  3. Rs 40 -> 20 ohm (headroom), and with it the pair 50 -> 80 um (lower VGS): core I dead in
     both (5 mV, 1 mV). Removing Rs and Cj altogether latched the coupling pair at low frequency
     (X above VDD, no oscillation even at tt).
- **Fix:** none yet: the rows mode_lock (ss_cold) and startup (ss_cold) stay pending with these
  figures; the next step is an analysis of the two cores' amplitude competition through Mc.
- **Latest:** the CI run of commit c2b7bd8 (2026-12-21, mid band with the band table's R = 1):
  the mode bench at ss_cold gives one core at about 1 V and the other at about 1 mV in all six
  starts (quad_err_max_deg 90, the failing value); tune at ss_cold: no counted run at any point.

## Fourth attempt: the tail held (2026-12-22)

- **Cause found:** the bias (review D1, D2, D3): VBT ended the fast-start 0.11 V low and each
  core had about 1 mA, and coil_res's DC path let one core take the shared current.
- **Fix:** the shared tail MT with its replica and the faster fast-start
  (doc/notes/tail-current.md). At ss_cold, mid band, the cores now carry 2.24 and 2.26 mA and
  oscillate together (probe transient of the osc deck, 20 ns).
- **What is left:** the pull-in. With coil_res's DC path kept, mid band at ss_cold locks in
  quadrature but its envelope still moves 7 % at 20 ns (start-up not counted); with DC blocks
  in coil_res it did not lock in 20 ns (I 10.44, Q 10.46 GHz) and locked by 40 ns with
  resonator code 0 (start-up 12.9 ns). So coil_res keeps its DC path (review D3). The slow
  pull-in is the small 2f at X at the bounded amplitude (32 mV at ss_cold against 72 mV at tt,
  doc/notes/amplitude-window.md). Rows startup and mode_lock at ss_cold stay pending.
