# Design notes: failures met on the way, with cause and fix

Each entry names the run that showed it (schematic, tt unless said). Sizes are those of the
first cut in xschem/; figures come from `signoff sim signoff/refbuf.toml BENCH --corner tt`
or from the same decks run by hand on the same netlists.

1. **Regular PMOS too slow to turn on.** pfet_01v8 needs Vsg of 1.0 to 1.2 V for useful
   current at long L (device survey, tt and ss at -40 C); with a 1.62 V supply no diode of it
   fits a stack. Fix: every analog PMOS is pfet_01v8_lvt (|Vth| about 0.45 V); regular
   pfet_01v8 is used only in the trim's static inverters and switches.
2. **Self-cascoded mirrors had no margin.** Cascode and mirror device sharing one gate
   (W ratio alone) left MN1 and MP1 with 0.03 to 0.05 V of Vds above Vdsat. Cause: the margin
   is only the threshold difference of the two devices. Fix: a res_high_po in series with the
   reference (20 kOhm NMOS, 40 kOhm PMOS) lifts the cascode gates 0.2 V above the mirror
   gates; margins rose to 0.15 V and more at tt.
3. **The loop latched at the first operating point.** out and o1 went to vdd: the current
   balance at o3 (stage-3 mirror pull against the cascoded PMOS source less the class-AB
   floating current) could not be met by any current of gma. Fix: the o3 source (M3D/M3DC)
   is sized from the chain of ratios so that gma runs at the load's current density
   (o1 equal to d1 within 1 mV at tt); the sizing was found by bisection on the operating
   point.
4. **o3 was a resistive node.** The local Miller loop (broken at o1) crossed at 69 kHz at
   12 nF with a single-integrator phase: o3's resistance was 90 kOhm to 630 kOhm (short-L
   mirror devices, the PMOS source in triode under MP's small Vsg). Fix: long-L stage-3
   mirror, a cascoded and wide PMOS source at o3, MP narrowed to W=40 L=0.5 so its Vsg leaves
   room; o3 reached about 2 MOhm and integrates above 0.5 MHz.
5. **The active zero block's parasitic pole.** With Rz of 175 kOhm the zero node ib2 (gma's
   drain, gmz's drain, gmb's gate, Rz) carried about 60 fF, a pole at 1/(2 pi Rz Czd) near
   15 MHz that took the local loop's phase at 400 pF. Fix: gmz and gmb at L=0.15 and small
   W, gma with nf=8 (half the drain area), a small cascode on ib2, and a 27 uA keep-alive
   current in gmz (ib2) to raise gmz/Cz; the lead of the block now spans about 0.4 to 20 MHz.
6. **The floating class-AB pair lagged.** At 1.8 uA per device the pair's coupling from
   o3 to MN's gate cost 27 deg at 25 MHz. Fix: 10 uA floating current, stacks at matching
   density (6 uA), so the translinear loops set MP and MN near 55 and 65 uA.
7. **Trim step too large at the ends of the range.** The first DAC gave 0.46 mV steps, and
   the steps grew by 2 to 3 % towards codes +-31: the weak-inversion pair's transfer
   (Delta v ~ 2 n UT atanh(Delta I / 2I)) steepens with imbalance. Fix: ibt scaled to 0.85 uA
   and the PMOS reference made of 47 units against 46 on the NMOS side (the source side
   gave 1.5 % larger steps); at tt span 12.12 mV, largest step 0.398 mV (trimdac bench).
8. **Gain-bandwidth at 12 nF below 0.6 MHz (open).** gbw_12n reads 0.47 MHz at tt with
   pm_12n at 49 deg. Cause: the local loop's crossing at 12 nF (0.5 MHz) sits near the outer
   loop's, so the outer loop's unity-gain frequency is pulled below gm1/(2 pi Cm) = 0.78 MHz.
   Attempts (schematic, tt, Cm swept): Cm 11.3 pF gives 0.47 MHz and 49 deg; 9.2 pF gives
   0.55 MHz and 47 deg; 7.7 pF gives 0.62 MHz and 44.5 deg. A faster local loop at 12 nF is
   bounded by the local loop's gain margin at 400 pF (7.5 dB now). Listed in signoff/pending.
9. **Offset samples latch (open).** 3 of 30 mismatch samples of the offset bench end with
   out at the rail: the current balance at o3 carries a 27 uA standing current through the
   small gmz/gmb mirror (W=4 and 3.2 at L=0.15), whose mismatch exceeds what gma's range can
   absorb. Fix in hand: move the keep-alive current out of the mirrored path, or lengthen the
   pair with a cascode at the zero node. Listed in signoff/pending.
