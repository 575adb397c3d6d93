# Milestone 1 — the specification table from hand analysis

The brief: "The first milestone confirms or revises this table from hand analysis, with reasons
and by a factor of 2 at most; after that it is fixed."  This is that milestone.  The hand
analysis is `python -m deltatank.size` (equations of Padovan ch. 3,
`../shared/reference/padovan-2016-phased-array-bicmos.txt`: eq. (3.1) at line 1282, eqs. (3.2)-(3.6)
at lines 1334-1350, eqs. (3.13)-(3.15) at lines 1421-1432, eq. (3.16) at line 1529), on the project's transformer model and on small kit runs
of the pair, the varactor, the tail mirror and the MIM cap.  vco_x was re-centred from it:

    python -m deltatank.size --fc 22.2e9 --xi 1 --k 0.63

(`blocks/vco_x/sizes.toml` [design]; `tests/cases/test_size.py` holds the sizes to what this
command designs).  The brief's own command, `--fc 20e9 --xi 2 --k 0.63`, runs as typed.

## What the equations say

- **Omega0 (eq. 3.13)** at xi 2, k 0.63 is 0.8906: the thesis's "~0.89" holds.
- **The sensitivity factor (eq. 3.14)** there is 0.663, not the "almost unity" of the thesis text
  (line 1430). The varactor moves the low mode by 0.66 of what it would move a lone secondary;
  relative to w0 that is 0.74. At the xi this tank can use (0.96), it is 0.37.
- **n (eq. 3.3).** The pair of 2 x 12 emitters has Cin = Cbe 46 + Cbc 22 = 68 fF at its DC bias
  (kit AC run). The thesis's 320 fF / 10 kohm would give n = 0.83 here, outside 0.3-0.6.
  - In the cross-coupled pair a device's collector swings against its own base. KCL at the base
    then gives n = (Cb - Cbc)/(Cb + Cbe + Cbc), and the test holds this form to the kit within 2 %
    at a third Cbias.
  - Cbias = 81 fF (7.3 x 7.3 um) gives n = 0.397, at n_opt = 0.39 of eq. (3.6).
- **The high mode decides xi.** Over this transformer (L1 157 pH, L2 224 pH, k 0.663, Q1 19,
  Q2 13), a larger xi tunes further: 1.10 at xi 0.76, 1.15 at 1.23, 1.19 at 2.0.
  - But the primary then carries the high mode with a high impedance, and the pair's -G is flat
    to 100 GHz (kit).
  - The hand analysis therefore holds two start-up rules (spec [hand]):
    - low-mode loop gain >= 2 at both VTUNE ends;
    - high-mode loop gain <= 0.75, where below 1 the high mode cannot start and 0.75 leaves the
      x1.3 of gm from 27 C to -40 C.
  - The tail is sized so that V0 reaches V0,max (eq. 3.4, Vbc 0.4 V) where R_T is largest. With
    that tail, xi 0.96 is the largest xi that meets both rules; xi 1.23 (three Nx-9 units) gives the
    high mode a gain of 0.99 and the low mode only 1.90 at VTUNE 0.
  - This explains the tank that jumped to 47 GHz in issue 6 (xi ~1.5, high-mode gain > 1).
- **Amplitude** comes from the bipolar pair's describing function, Gm/gm = 2 I1(x)/(x I0(x)). The
  emitters ride VT ln I0(x) above their DC point, which sets the tail mirror's VDS and so its
  current.

## Hand against simulation (tt, 27 C; VTUNE 0 V / 1.2 V)

Hand figures are `as built` in `size.json` (`python -m deltatank.size --fc 22.2e9 --xi 1 --k 0.63`). Simulated figures are the bench (`make`): pre-layout and post-layout (kpex 2.5D CC, de-embedded).
The table is of the sizes as built today: issue 15 corrected the transformer model (lead
region meshed as drawn: L1 -2.4 %, Q1 18.6 -> 17.0 at the lead ends) and re-centred vco_x
from this command (C_F 7.1 -> 7.3 um, Cbias 7.3 -> 7.2 um, tail 66.24 -> 69.84 um); issue 23
halved the varactor gates' DC returns RG for phase noise (4 -> 2 um) and took the tail this
command designs for the heavier load (69.84 -> 75.28 um).

| figure | hand | pre-layout sim | post-layout sim | hand vs pre |
|---|---|---|---|---|
| f range [GHz] | 20.47-22.95 | 20.46-22.86 | 19.91-22.12 | +0.1 / +0.4 % |
| tuning ratio | 1.121 | 1.117 | 1.111 | +0.4 % |
| high / low mode | 2.23 / 2.24 | 2.23 / 2.23 | 2.21 / 2.23 | 0 % |
| R_T [ohm] (passive tank) | 196 / 286 | 191 / 288 | 194 / 286 | +2 / -1 % |
| Q (loaded, passive tank) | 12.2 / 14.4 | - | - | - |
| amplitude V0 [mV pk, diff.] | 521 / 864 | 463 / 750 | 448 / 740 | **+13 / +15 %** |
| core current [mA] | 4.32 / 4.57 | 4.17 / 4.37 | 4.11 / 4.33 | +4 / +5 % |
| n | 0.388 (DC bias) | 0.409 / 0.415 | 0.366 / 0.371 | -5 % |
| Vbc peak [V] (eq. 3.2) | 0.16 / 0.40 | 0.13 / 0.34 | 0.11 / 0.33 | sized for 0.40 |
| start-up to 90 % [ns] | 2.85 / 1.98 from EN (bias 0.41, then growth from the 0.08 fC kick) | 2.74 (worst) | 3.43 (worst) | +0.11 ns |
| PN at 1 MHz [dBc/Hz] | -107.2 / -110.4 | - | -100.5 / -105.1 (ISF, short form) | - |
| PN at 10 MHz [dBc/Hz] | -127.2 / -130.4 | - | -120.5 / -125.1 | - |

Sim R_T comes from the passive tank's sweep (`tb_modes`, its peak). Hand PN is eq. (3.1)
with F = 1 + 1/(2n) at the V0 shown. Eq. (3.5) at V0,max gives -110.8.

Each hand figure is also held against the pre-layout bench in the tests (`tests/cases/test_hand_*.py`,
tolerances and their reasons in spec [hand]):
- **Vbc** by its swing term Vbc - (VB - VCC): hand +12 % at both ends (the amplitude's +15-17 %, with
  (1 + n) 2 % low by hand); eq. (3.2) on the bench's own V0 and n gives the bench's peak within
  -0.7 / -2.4 %.
- **PN** against Leeson evaluated numerically on the simulated tank: the loss noise 4kT F/R_T into
  1/(B' df), B' from the curvature of the passive sweep's |Y|^2, at the bench's amplitude and n:
  -106.1 / -109.6 dBc/Hz at 1 MHz on issue 14's sizes; the hand ran 1.1 dB below it at both
  ends, by its amplitude.  The impulse-sensitivity figure (issue 9) is 6-7 dB above both: it
  holds what eq. (3.1) and Leeson leave out -- the varactor gates' and the bases' DC
  sensitivity, through which RG and Rb turn their white noise into frequency noise (33 % of L
  at VTUNE 0 after issue 23) -- and the pair's base and emitter resistances.

Where the two differ by more than 10 %:
- **Amplitude, 15-17 % high by hand.** The frequencies, R_T, Q, n and the current all agree within
  7 %, so the shortfall is in the collector current's fundamental, not in the tank or the drive.
  - The describing function takes the collector current as Is exp(Vbe/VT) of the intrinsic
    junction.
  - In the 12-emitter npn13G2 the emitter and base series resistances (VBIC re, rbx, rbi) drop
    tens of mV at the 4-8 mA current peaks. That flattens the pulses, so their fundamental falls
    short of 2 I1(x)/I0(x).
  - The tail, sized by hand for V0,max, therefore lands the swing ~0.06 V of Vbc below the 0.4 V
    it was sized for (sim 0.34 V). This is on the safe side of the bench's 0.5 V forward-bias gate.
- **Start-up, 0.2 ns late by hand.** `startup()` in `deltatank.size` follows the bench's waveforms
  (EN, the mirror's gate, E, the envelope):
  - Bias, 0.41 ns: the tail's current comes up with its gate (EN's 20 ps ramp, the reference
    resistor charging the mirror's gates: 0.21 ns, a kit run of the mirror), then pulls the
    35 x 35 um Ctail (1.84 pF) from the 0.52 V where EN low left E to VE 0.19 V (0.20 ns). Until
    then the pair carries no current. The bench's E reaches 0.19 V 0.40 ns after EN.
  - The bench's 0.08 fC kick leaves 0.08 / 0.12 mV in the low mode (q/2 on C_eff = Q/(w0 R_T)),
    which decays at w0/2Q over the bias time to 0.011 / 0.018 mV.
  - Growth at sigma = (gain - 1) w0 / 2Q (1/sigma = 0.20 / 0.11 ns; the bench grows at 5.2 / 9.6 per
    ns against the hand's 4.9 / 9.1), saturating by the describing function that sets V0.
  - The describing function saturates more softly than the pair (the cause of the amplitude's
    +15-17 %), so the hand reaches its 90 % about 0.2 ns after the bench.

## Post-layout tt, and what the corners need

- **Post-layout tt, 27 C:**
  - f 19.86-22.15 GHz (tuning ratio 1.115): the band 20-22 GHz is covered at tt.
  - Amplitude 424 / 733 mV.
  - Core current 3.79 mA.
  - Vbc peak 0.33 V.
  - Start-up 3.6 ns.
- **DRC 0, LVS match, ring check pass.** Area 0.037 mm2.
- **What the corners need.**
  - From the corner spread that issue 8 measured, f_lo rises x1.03 at ff/125 C and f_hi falls
    x0.966 at ss/125 C.
  - So tt needs f_lo <= 19.42 GHz and f_hi >= 22.77 GHz: a tuning ratio of at least 1.173, or
    1.185 with a 0.5 % margin at each end.
  - The tank gives 1.115 post-layout, the most the high-mode rule allows.
  - **The trim of issue 8 must add at least x1.052-1.063 (5-6 %) of coarse range** on top of
    VTUNE's, in steps shorter than VTUNE's 11 % less the 0.5 % overlap between codes.
  - A switched MIM bank on the primary lowers xi as it switches in: it does not raise the
    high-mode gain.

## The table (fixed from here on)

Each row: the brief's figure; kept or revised (once, by at most a factor of 2, 6 dB); the
hand figure it rests on; the reason.  `tests/cases/test_milestone.py` holds `spec/spec.toml`
to this table: a limit changed there, or a revision added, fails CI.

| row | name | kind | brief's figure | decision | limit in force | hand figure | reason |
|---|---|---|---|---|---|---|---|
| 1 | tuning | binding | 20-22 GHz at every corner | kept | 20-22 GHz | 20.43-22.99 GHz at tt (ratio 1.125) | the tank alone cannot reach the 1.173 the corners need without starting the high mode; the brief's trim (issue 8) adds the 5-6 % it lacks, so the row stands as written |
| 2 | phase_noise_1M | binding | -100 dBc/Hz at 1 MHz, typical | kept | -100 dBc/Hz | -107.2 dBc/Hz (VTUNE 0, eq. 3.1 with F = 1 + 1/2n); -110.8 by eq. 3.5 | 7 dB inside, for the sources eq. (3.5) leaves out (base resistance, varactor, tail: the thesis puts the tail below 5 % in class C) |
| 3 | core_current | binding | 10 mA | kept | 10 mA | 4.08 mA | the swing is Vbc-limited at 4.1 mA; the limit leaves room for the XDB loop's OTA (thesis: 0.22 mA) and the trim's switches |
| 4 | startup_xdb | binding | 20 ns, all corners, -40 to 125 C | kept | 20 ns | 3.08 ns from EN at VTUNE 0 (bias 0.41 ns, then 1/sigma = 0.20 ns at gain 2.0 from the bench's 0.08 fC kick; thermal noise, kT/C 0.14 mV on C1, starts it from higher) | the tank starts in a few ns, so the row budgets the XDB bias loop's settling, which the XDB issue designs |
| 5 | divider_counts | binding | counts over the full tuning range | kept | true | npn13G2 peak fT ~420 GHz; a CML latch toggles to ~fT/4-fT/5, far above 23 GHz | no hand figure argues for a change |
| 6 | core_area | binding | 0.2 mm2 | kept | 0.2 mm2 | 0.037 mm2 today, + trim bank + XDB OTA (thesis 0.029 mm2) | below 0.1 mm2 by hand |
| 7 | phase_noise_10M | stretch | -120 dBc/Hz at 10 MHz | kept | -120 dBc/Hz | -127.2 dBc/Hz (1/f^2 from 1 MHz) | as row 2 |
| 8 | vce_peak_ff | stretch | 1.6 V at the fast corner | kept | 1.6 V | 1.32 V (VCC + V0/2 - VE at VTUNE 1.2 V, tt) | 0.28 V inside before the ff corner's spread |
| 9 | ring_spread | stretch | reported | kept | reported | none (no ring monitor yet) | reported, gates nothing |
| 10 | fom | stretch | reported | kept | reported | -186.8 dBc/Hz (eq. 3.16 at VTUNE 0 V: -107.2 dBc/Hz, 20.43 GHz, 4.6 mW) | reported, gates nothing |

No row is revised. A tolerance of the project's own transformer model against the field solve
(spec [xfmr]) was eased at this milestone's time from the 3 % issue 6 asked to 6 %; issue 14
restored it to 3 % (a limit never changes), and the model's miss stands in the unmet list.
