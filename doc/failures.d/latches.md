# Latch arrays (tx_lat8to4, rx_lat4to8): design failures met

1. rx_lat4to8: the local ck300 complements were 110 ps apart.
   - Symptom: ckb rose 97 ps after ck300, with a 134 ps 20-80% edge; cki fell 209 ps after
     ck300. The two complements overlapped for ~110 ps, and q changed ~250 ps after falling
     ck300. Found at tt_1v20_25c, benches/rx_lat4to8.sp.
   - Cause: the first inverter (n 0.7u / p 1.4u) drove ~45 fF: the TG gates of the 20 latches,
     10 fF of wire, and the second inverter.
   - Fix: two equal inverters, n 2u / p 4u. At tt, q now changes ~176 ps after falling ck300,
     and setup_min rose from 1317 to 1420 ps. All bits were right in both versions.

2. Bench (rx): the check fired "ck300 edge not where the bench put it" for the second copy.
   - Cause: nutmeg vector names are case-insensitive. A window variable `ta` overwrote the
     start time `tA`.
   - Fix: the window variables were renamed (`tw1`, `tw2`).

3. Bench (rx): copying a 4-element vector over a 3-element one inside a `foreach` (`let rr = ry`)
   gave wrong element values in later expressions.
   - Fix: one vector holds all captures, indexed with a per-copy offset.

4. Bench (tx): `min()` is not a nutmeg function, so the run failed.
   - Fix: `vecmin`.

5. Bench (tx): serial_ok was 0 with the real mux4_ea as the load, although q and the MUX
   output were right.
   - Cause: the MUX's own delay is ~0.6 UI at tt. Sampling its output 0.6 UI into the window
     caught its edges.
   - Fix: sample at the end of the window, which is near the middle of the MUX output's bit.
     The latch array's own figures were not affected.
