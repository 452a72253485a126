* timing.spice: when things happen in the channel benches, from the sequencer's tick table
* (rtl/gf_seq.sv). The 16 MHz clock of bench/seq.spice rises at 31.76 ns + n * 62.5 ns.
* PD released at tpd (1 us): the first clock edge after it is at 1031.76 ns; ready rises on the
* 79th edge; with START held high the first frame's tick 0 is the 80th edge, t0. Frames then run
* back to back every 339 ticks (21.1875 us).
*   thit(k):  the charge of frame k arrives at its tick 180, 2 ticks after SGN rises (tick 178)
*             and 14 ticks before the first after-sample's S1 (tick 194)
*   tend(k):  one tick after frame k's VALID falls (tick 351)
* The decks check with a measure that each charge pulse lies in its hit slot.
.param tick = 62.5n
.param tpd = 1u
.param t0 = {1031.76n + 79*62.5n}
.param tf = {339*62.5n}
.func thit(k) {t0 + (k-1)*tf + 180*tick}
.func tend(k) {t0 + (k-1)*tf + 352*tick}
