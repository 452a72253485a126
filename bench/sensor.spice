* gf_sensor: bench model of one pixel diode of the bonded sensor tier (bench only, not a cell).
*
*   Xs HV SN Q gf_sensor
*   HV  bias side of the diode; the bench holds it at VRST + 18 V, so V = V(HV) - V(SN) ~ 18 V
*   SN  the pixel's sense node (gf_pixel SN)
*   Q   bench node that counts the collected charge: V(Q) = electrons collected so far / 1000,
*       i.e. 1 V = 1000 e. A PWL step of Q by N/1000 V over 20 ns feeds N electrons as a 20 ns
*       current pulse. The charge is holes, so SN RISES; it comes from HV (the diode's current).
*       Q only drives a controlled source (no load); hold it at 0 for a dark frame.
*
* Diode: linearly graded junction, C(V) = C0 (V0 / V)^(1/3) with C0 = 10.4 fF at V0 = 18 V.
* Charge-conserving form: Q(V) = integral of C dV = 1.5 C0 V0^(1/3) V^(2/3)
*   = 40.8836 fC * (V / 1 V)^(2/3)  (1.5 * 10.4 fF * 18^(1/3), 18^(1/3) = 2.6207414)
* A voltage source holds Q(V) in fC across a 1 fF capacitor; that capacitor's current is dQ/dt,
* exactly, and is copied from HV into SN. V is floored at 0.1 V (the junction never gets there).
* Q is held relative to its value at 18 V (18^(2/3) = 6.8682855) to keep that node small.
* Start from an operating point, not `uic`: under uic the 1 fF capacitor starts empty and
* would dump Q(V) - Q(18 V) into SN at t = 0.
* The photo-charge path works the same way: 1000 e * q = 160.2177 aF per volt of V(Q).
.subckt gf_sensor HV SN Q
* junction charge Q(V) in fC (as volts) and its current dQ/dt from HV to SN
Bqd qd 0 V = 40.8836 * (pow(max(V(HV, SN), 0.1), 2/3) - 6.8682855)
Cqd qd qdi 1f
Vqd qdi 0 0
Fqd HV SN Vqd 1
* collected holes: dQ/dt of the bench's count node, 1000 e per volt, from HV into SN
Eqc qc 0 Q 0 1
Cqc qc qci 160.2177e-18
Vqc qci 0 0
Fqc HV SN Vqc 1
.ends gf_sensor
