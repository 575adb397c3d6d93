# delta-tank

Test tile for a phased-array local oscillator on IHP SG13G2 (130 nm SiGe BiCMOS): a K-band
(20-22 GHz) class-C LC VCO with a transformer-coupled varactor (Padovan 2016, chapter 3), in a
plain (X) and a dynamic-biasing (XDB) variant, with trim, scan chain, CML divider, ring
monitors and pads to come.  Today the spine is built: the `vco_x` core from netlist to
post-layout check.

On a fresh machine (the kit in `$PDK_ROOT/ihp-sg13g2`, ngspice 45 and KLayout 0.30 on PATH;
`PDK_ROOT` has no default: unset, `make` and every kit command stop with one line):

```
make          # the whole vco_x flow, ending in runs/vco_x/report.md
make test     # the tests (CI runs this through .ci/run)
```

Both install what they need first, and both are safe to run twice (`scripts/bootstrap.sh`):
ngspice 45 and KLayout 0.30 are checked on PATH and installed with apt when missing (a wrong
version stops with one line); a Python 3.11 venv `.venv` gets the versions pinned in
`pyproject.toml` (numpy, scipy, jinja2, pytest, and the klayout module at the binary's minor
version); `scripts/check_tools.sh` is the tool check alone; `scripts/install_kpex.sh` puts klayout-pex 0.6.12 in a Python 3.12 venv `.venv-kpex`.
Pythons are found by name (`scripts/find_python.sh`): `python3.11` / `python3.12` on PATH, else
`pyenv prefix 3.11` / `3.12`; `PYTHON_3_11` / `PYTHON_3_12` (or `PY311`) name one explicitly.
No HOME of its own is needed.

## The flow (`make` targets)

| target | what | script |
|---|---|---|
| `netlist` | CDL for LVS from the one description | `python -m deltatank.netlist vco_x cdl` |
| `layout` | GDS by KLayout Python, kit PCells by reference, own transformer | `blocks/vco_x/layout.py` |
| `drc` | kit's run_drc.py: full deck + extra rules + antenna, no density (block); zero errors | `signoff/drc.py` |
| `lvs` | kit's run_lvs.py, deep mode; result read from the .lvsdb cross-reference | `signoff/lvs.py` |
| `centroid` | own check on the LVS-extracted layout: the pair's npn13G2 in one row, dummies at both ends, OUTP and OUTN with equal parts and centroids within a grid step (A B B A) | `signoff/centroid.py` |
| `ringcheck` | own check: a substrate ring encloses the tank, one slit, tied down, no metal loop around the coil | `signoff/ringcheck.py` |
| `xfmr` | the transformer model against the stored field solve (geometry hash; L1, L2, k 3 %; R, Q 35 %); a miss stands in the unmet list | `signoff/xfmrcheck.py` |
| `em` | (not in `make`) 3-D field solve of the transformer and the ring study -> the stored fixture | `signoff/em.py` |
| `pex` | kpex 2.5D CC, devices as black boxes; project transformer model put where the coils are, its substrate pin on the coils' extracted substrate net; a netlist with a floating node (no DC path to a pin or ground) is refused | `signoff/pex.py` |
| `size` | milestone-1 hand analysis: the thesis's equations on the transformer model and kit runs; the design and the hand figures of the sizes as built | `python -m deltatank.size` |
| `sim`, `postsim` | bench at tt, 27 C, 1.2 V: start-up, f and amplitude at VTUNE 0 / 1.2 V, current; every point settled and again at tmax/2; the passive tank's two modes | `blocks/vco_x/bench.py` |
| `corners` | the post-layout bench at the extreme corners ss and ff (27 C); a gate failing there is a finding for the unmet list, not a broken flow | `blocks/vco_x/bench.py --corner` |
| `temps` | the post-layout bench at tt, -40 and 125 C (above 27 C with the run-time fix of the kit's varactor card, see Notes); a finding, not a broken flow | `blocks/vco_x/bench.py --temp` |
| `pnpost` | the brief's phase-noise command on the extracted netlist at tt, ss and ff, short form: rows 2, 7 and 10 | `python -m deltatank.pn` |
| `report` | hand, pre- and post-layout figures side by side, the extreme corners, phase noise, spec table, unmet list | `signoff/report.py` |
| `datasheet` | (not in `make`) the block's datasheet `blocks/vco_x/README.md` with its ISF and PN plots, from the run | `signoff/datasheet.py` |
| `pn`, `pnval`, `pnbench` | (not in `make`) phase noise in its full form, the method's validations in full, the benchmark against a brute force | `python -m deltatank.pn` |

`RUN=dir` puts a flow's outputs in another run folder (default `runs/vco_x`); runs are never
shared between workers.  `DELTATANK_JOBS=n` caps the ngspice runs alive at once in one process,
pools within pools included (default: all cores, one thread each).

## Layout of the repository

- `deltatank/` — the thin shared package: kit discovery (`kit`), netlist templating
  (`netlist`, `templates/devices.j2`), run folders (`runs`), waveform measurements
  (`measure`), corners, spec checking (`spec`), the transformer geometry and lumped model
  (`coil`: `python -m deltatank.coil --od 90u --w 8u --metal TopMetal2`; its PEEC solver
  `peec`, its capacitance `coilcap`), kpex glue (`pex`), the milestone-1 hand analysis
  (`size`, with its kit runs `templates/char_*.spice.j2`).
- `blocks/vco_x/` — `sizes.toml` (every size, in one place), `vco_x.spice.j2` (the one
  description: simulation netlist and CDL), `tb_startup.spice.j2`, `bench.py`, `layout.py`.
- `signoff/` — DRC, LVS, ring check, PEX, report, planted faults.
- `spec/spec.toml` — the brief's ten specification rows (six binding, four stretch), and the
  conditions and limits every bench and check reads, each with its reason;
  `spec/milestone1.md` — the milestone that fixed the table from hand analysis.
- `tests/cases/` — the project's tests; `tests/fixtures/` — files taken from elsewhere.

## The bench and its gates

`blocks/vco_x/bench.py` reads every condition and limit from `spec/spec.toml` (`[supply]`,
`[temps]`, `[corners.*]`, `[bench.vco_x]`, row 4 for the start-up limit); nothing is a
constant in the code, and `tests/cases/test_limits.py` holds the rendered decks to the spec.
Each point of the bench (VTUNE 0 and 1.2 V) passes these gates, each named in the result:

| gate | fails when |
|---|---|
| convergence | the transient stops before tstop |
| settle | f or amplitude of the last two 2 ns windows differ by more than 0.1 % / 1 %; an unsettled point is first run longer, 2 windows at a time, at most 3 times |
| tmax | the same point at tmax/2 moves f by more than 0.3 % or amplitude by more than 3 % |
| mode_band | f outside 15-27 GHz (the transformer tank's high mode) |
| mode_ratio | the passive tank's second impedance peak (EN, VB at 0 V; 5-100 GHz) below 2x its first, at either VTUNE end |
| amplitude | differential peak below 0.4 V |
| vbc | the pair's base-collector voltage (either side) above 0.5 V in the last window: the collector junction forward-biased, the pair saturating; or not measured |
| startup | no oscillation, or 90 % of the final amplitude later than 20 ns after EN |

Every reported figure is also computed a second, independent way in the tests
(`tests/cases/test_crosscheck.py`): f by FFT against zero crossings (0.1 %), amplitude and
current by ngspice's own `meas` in the deck (1 %, sign included), the Vbc peak by `meas`
of the side the bench names (and that side must be the larger: a min-for-max plant fails),
the Vce peak (stretch row 8, at ff) by `meas` of both sides,
the swing ratio n (the bases' fundamental over the collectors') by a ratio of FFT lines,
start-up by the analytic-signal envelope, area by another library (gdstk) reading the
written GDS.  The bench finds
the pair's base nodes by walking the DUT netlist (`bench.base_nodes`: `x1.b1` pre-layout, the
extracted net post-layout).

## Hand analysis (milestone 1)

```
python -m deltatank.size --fc 20e9 --xi 2 --k 0.63      # the brief's command
make size                                               # at the design point of sizes.toml
```

Padovan's equations (ch. 3: (3.1)-(3.6) and (3.13)-(3.14)) on the project's transformer
model, with small kit runs for what a hand analysis needs from the devices
(`deltatank/templates/char_*.spice.j2`): the pair's differential G and C and the swing ratio n
at its DC bias and with the tail off (at two Cbias values, which split Cin into Cbe and the
Miller-multiplied Cbc), the varactor unit's C and Q at the VTUNE ends, the tail mirror's
current over its VDS, the MIM cap's area and perimeter coefficients and the poly resistors.

It prints Omega0 of eq. (3.13) against the thesis's 0.89, the sensitivity factor of eq.
(3.14), as computed: 0.66 at xi 2, k 0.63, not the text's "almost unity".  It then prints:
- n for the thesis's 320 fF / 10 kohm, and the Cbias that puts n at n_opt;
- C1, C2 for the low mode at fc, with the varactor fingers and C_F they take;
- the lossy tank's R_T and Q in both modes;
- the pair's loop gain in each mode (the low mode must start with 2x, the high mode must not
  start: <= 0.75);
- the tail that brings V0 to V0,max of eq. (3.4) (Vbc 0.4 V);
- the amplitude by the bipolar pair's describing function;
- the start-up time from EN: the bias coming up (the mirror's gate, Ctail pulled to VE), then
  the envelope growing at sigma = (gain - 1) w0/2Q from the bench's stated 0.08 fC kick to
  90 % of V0 (held against the bench in `tests/cases/test_hand_startup.py`; the hand Vbc and
  phase noise likewise in `test_hand_vbc.py` and `test_hand_pn.py`, the latter against a
  numeric Leeson evaluation of the simulated tank's sweep);
- the phase-noise estimate of eqs. (3.1)/(3.5);
- an xi scan.

The last section gives the hand figures of the sizes as they stand, which the report sets
beside the simulated ones.  `spec/milestone1.md` holds the design choice, the hand-vs-sim
table and the fixed specification table.  Bad input (xi <= 0, k outside (0, 1), an fc that is
not a frequency) gives one line and exit 2.

## Planted faults

The brief's six faults, each on a copy in its own run folder, each with its own failure:
tail at a quarter -> start-up/amplitude; varactor width halved -> tuning row (and its span
collapses; the lighter secondary also lifts R_T, and the pair's Vbc peaks 0.6 V at VTUNE 1.2 V: gate vbc); Cbias cut to 30 fF -> start-up; VTUNE shorted to GND in the layout -> LVS names
both nets; a TopMetal2 spacing cut -> DRC TM2.b and nothing else; the guard ring deleted ->
the ring check fails while DRC and LVS stay clean; and the brief's generic "net opened in
the layout": the VTUNE spine cut above its pin -> LVS names the open (the VTUNE label cut
off from the varactor wells) (`tests/cases/test_faults.py`,
`tests/cases/test_layout_faults.py`).  The tail fault's phase-noise half waits for the
phase-noise command and stands in the unmet list.

## Phase noise

```
python -m deltatank.pn --variant x --corners tt,ss,ff [--dut NETLIST] --out DIR [--form full|short]
python -m deltatank.pn --validate short|full --out DIR
python -m deltatank.pn --benchmark --corners tt [--dut NETLIST] --out DIR
make pnpost    # the command on the extracted netlist at tt, ss, ff, short form (in make's report and CI)
make pn        # post-layout at tt, the full form (all nodes, q and q/2)
make pnval     # both validations, the full form
make pnbench   # the ISF against a brute force at equal confidence, CPU ratio
```

`deltatank/pn.py`: impulse-sensitivity phase noise (Hajimiri-Lee 1998), since ngspice has no
periodic noise analysis and its devices are silent in `.tran`.

- ISF by charge injection: a PWL current source in the bench deck (`blocks/vco_x/tb_pn.spice.j2`)
  pushes triangular charge packets (base 2 % of the period) into one node at 32 phases of the
  period, spaced enough periods apart for the amplitude to recover; a reference run with the
  same source at zero amplitude has the same breakpoints.  The phase step of each packet comes
  from the rising zero crossings against the reference's; g(phi) = dphi/dq.  A lead-in packet
  one spacing before the first (not read) closes the circle of phases: a node that recovers
  more slowly than the spacing (the varactor gates' common mode, ~1 ns) hands part of each
  step on to the next reading, and without the lead-in the first packet alone would lack that
  share, a one-phase artefact in the ISF's AC part (seen: the secondary's loss 22 % of L at
  VTUNE 0 without it, 14 % with it).
- Noise densities at frozen bias points: at each of the 32 phases the reference's node voltages
  are clamped by ideal sources and `.noise` runs with the output v(sense) = sum_k g_k(phi)
  i(Vclamp_k), so ngspice's per-device contributions are each source's g^2 S_i, its currents
  into several nodes added with their signs.
- The ISF's DC part where it acts (`split_dc`): the ISF's harmonics c_n pick each source's
  current near n f0, its DC part c0 the current near DC.  Per source:
  S = [full(g, f0) - dc(c0, f0)] + dc(c0, 1 MHz), averaged over the phases (three `.noise`
  analyses per frozen deck).  For a white source straight into a node (a resistor to ground,
  shot noise) the DC terms cancel; a source that reaches the node only through a capacitor
  (a varactor's channel and end resistances) counts nothing near DC, where the whole-ISF
  figure would count its density at f0 in full: vco_x's varactor gates and bases have ISFs
  that are 80-96 % DC, and that made the varactors' resistances look like 30 % of L.  Flicker
  noise enters through c0 at 1 MHz (the 1/f^3 part, overstated at 10 MHz where L is taken
  20 dB below 1 MHz).
- L(df) = 10 log10(sum_s S_s / (2 (2 pi df)^2)), one-sided, 1/f^2 region; each source's share
  printed, and the FOM of eq. (3.16) (Padovan line 1529) with P_DC = 1.2 V x the core current
  of the noise command's own reference run.  Left out (module text): 1/f^3 beyond c0 at 1 MHz,
  AM-PM beyond the packets' own recovery, the densities' frequency dependence between f0 and
  its harmonics, the bench's supply noise.
- vco_x nodes injected: collectors, bases, emitter (tail), varactor gates (RG) and the mirror's
  gate; the transformer's loss resistors reach the clamps through its windings (their Norton
  form).  The short form (`make pnpost`, CI) injects one side and takes the other as its
  mirror image half a period later, at q only, 10 periods apart; the full form (`make pn`)
  injects all eight nodes at q and q/2, 20 periods apart, and runs the whole chain again on
  the q/2 steps (L's linearity in the charge).
- `--variant xdb` stops with one line (XDB does not exist yet); bad input: one line, exit 2,
  nothing written.  The thesis's -137 dBc/Hz is printed for comparison only.

Validation (`tests/cases/test_pn.py`, in CI):
1. static case (`templates/pn_static.spice.j2`): a capacitor node with 1 Gohm to ground; a packet
   steps it by q/C and the step stays, so g = 1/C, and the node integrates the resistor's
   noise as a phase integrates g i.  The whole chain (packets, steps, clamp and the three
   `.noise` analyses, combination) reproduces ngspice's own `.noise` of the unclamped node and
   the closed form within 0.1 dB at 0.1, 1 and 10 MHz (seen: 0.0002 dB).  Its two-node form (a
   resistor between two such nodes, output their difference) checks that a source entering two
   nodes with opposite signs is added with its signs; its series form (a branch Rs + Cs beside
   C) that a source behind a capacitor counts its density near DC: the whole-ISF figure at f0
   would be 16 dB off, the chain is within 0.02 dB.
2. an ideal-tank oscillator at 2 GHz (`templates/pn_osc2g.spice.j2`: L, C, loss R, tanh
   transconductor) with a stationary noise current across the tank and a cyclostationary one
   (on only near the positive peak, where g is small; leaving its modulation out would be
   2.4 dB off): the ISF prediction against the phase of fixed-seed noise transients (phase
   from zero crossings, Welch PSD of its first difference) within 3 dB, at 1, 3 and 10 MHz
   (CI: 4 runs of 10 us; seen -1.12, +0.11, +0.37 dB, ISF minus brute force; q against q/2
   2.1 % of max|g| at any phase).  The noise is trnoise's process (Gaussian samples every NT,
   linearly interpolated) with numpy's samples from fixed seeds, read by XSPICE
   `filesource`: ngspice 45's trnoise could not be seeded here (`setseed`, also with `reset`
   or `mc_source`; `set rndseed` in `.spiceinit`; `.option seed`; `ngspice -D rndseed`: two
   runs of one deck and seed differed).  With ngspice's own trnoise (not reproducible) the
   same comparison gave +0.01, -0.79 and +0.06 dB.

vco_x post-layout (kpex of the current layout), short form, L at 1 MHz (10 MHz is 20 dB below
in this 1/f^2 form), FOM of eq. (3.16) at 1 MHz, P_DC from the same run:

| corner | VTUNE 0 V | VTUNE 1.2 V |
|---|---|---|
| tt | -100.5 dBc/Hz (19.91 GHz, 4.93 mW, FOM -179.5) | -105.1 dBc/Hz (22.12 GHz, 5.18 mW, FOM -184.9) |
| ss | -100.2 dBc/Hz (19.64 GHz, 4.18 mW, FOM -179.9) | -104.5 dBc/Hz (21.58 GHz, 4.36 mW, FOM -184.8) |
| ff | -99.5 dBc/Hz (20.18 GHz, 5.76 mW, FOM -178.0) | -104.0 dBc/Hz (22.70 GHz, 6.11 mW, FOM -183.2) |

Row 2 (-100 dBc/Hz at tt) holds for vco_x at its worst end, VTUNE 0, by 0.5 dB; row 7 (-120 at
10 MHz) by 0.5 dB; issue 23's 3 dB margin is not reached and stands in the unmet list (check
`pn_margin`).  At tt, VTUNE 0, the shares (the datasheet's table, `blocks/vco_x/README.md`):
the four npn13G2 of the pair 43 % (collector shot noise and the base and emitter
resistances), the varactor gates' DC returns RG 33 % (the ISF of a gate is ~96 % DC: noise
there moves the varactors' capacitance, i.e. frequency noise, and its share goes as RG), the
varactors' own resistances 10 %, the transformer's losses 9 %, the tail mirror 5 %; at 1.2 V
the pair 59 %, RG 17 %, the transformer 12 %.  The thesis's
-137 dBc/Hz is printed beside it for comparison only.  CI runs the command at tt (rows 2, 7
and 10 are judged there); `make` runs it at tt, ss and ff.

Short form against its own variations (post-layout, tt, VTUNE 0, issue-9 sizes): packets 20
periods apart instead of 10, -99.3 against -99.1 dBc/Hz; without the lead-in packet -98.5; 6
periods apart without it -97.5 (the one-phase artefact grows as the spacing shrinks).  Before
the DC part was weighted where it acts and the lead-in closed the circle of phases, the same
netlist gave -97.3 and -104.4 dBc/Hz, with the varactors' channel resistances at 30 % of L
(`L_full` in pn.json keeps the whole-ISF figure beside each point).

Linearity in the charge (`make pn`, the full form, post-layout at tt): every node injected at
q and at q/2, the whole chain run on each.  L at 1 MHz: -100.61 against -100.58 dBc/Hz at VTUNE
0 (-0.03 dB), -105.06 against -104.76 at 1.2 V (+0.30 dB); the full form against the short
form: -100.6 / -105.1 against -100.5 / -105.1.  Single phases do not halve as cleanly: the
largest |g(q) - g(q/2)| is 6-12 % of max|g| on the collectors and gates, 15-36 % on the bases,
the emitter and the mirror's gate (whose steps are small; the 2 GHz validation oscillator
reads 2.1 % with the same reader).  A reading floor, not the circuit: with four times the
charge (4q against 2q, pre-layout, VTUNE 0) the collector's, base's and gate's per-phase
figures fell to 10, 12 and 8 % from 21, 34 and 14 % at q against q/2; what L is made of -- each node's DC part and AC power -- agrees within
0.3 dB, so the per-phase ISF plots are quoted with that floor.

Benchmark (`make pnbench`, vco_x post-layout at tt, both VTUNE ends, issue-9 sizes): the ISF's
short form took 1053 CPU s of ngspice; a brute-force noise transient of vco_x ran at 100 CPU s
per 8 ns, and +-0.5 dB (1 sigma) at 1 MHz needs 95 us of record per VTUNE end (K periodogram
bins in the 0.71-1.41 MHz band, K = 67): 662 CPU hours, a ratio of 2261x (target 50x).

The planted fault (tests/cases/test_faults.py): a quarter-size tail leaves a barely growing
oscillation whose L at 1 MHz is ~-44 dBc/Hz (pre-layout, tt, VTUNE 0): row 2 fails, 55 dB
worse than the nominal design.

### Phase-noise margin (issue 23): what was tried

The contribution table at tt (post-layout, issue-9 sizes, VTUNE 0 / 1.2 V): RG 38 / 24 %, the
pair 34 / 50 % (collector shot 12 / 19 %, base and emitter resistances 20 / 30 %), the
transformer 14 / 12 %, the varactors' own resistances 10 / 7 %, Rb 3 / 3 %, the mirror 1 / 3 %.
Hand reasoning: RG's share goes as RG (frequency noise K^2 4kT RG/2 through the gates' DC
part), untouched by the swing; everything else goes as 1/V0^2.  Each attempt pre-layout at tt
(bench and the short form), then the one adopted post-layout:

| attempt | change | L(1 MHz) VTUNE 0 / 1.2 V | V0 [mV] 0 / 1.2 V | I [mA] | Vbc 1.2 V |
|---|---|---|---|---|---|
| issue-9 sizes | RG 4 um (2.1 kohm), tail 69.84 um | -99.0 / -103.8 (pre) | 453 / 745 | 3.85 / 4.05 | 0.340 |
| 1 | RG halved (2 um, 1.05 kohm) | -100.0 / -103.8 | 418 / 682 | 3.82 / 4.01 | 0.293 |
| 2 | tail +10 % (76.8 um) | -99.2 / -103.5 | 513 / 841 | 4.28 / 4.51 | 0.410 |
| 3 | both (RG 2 um, tail 76.8 um) | -100.3 / -104.0 | 475 / 769 | 4.24 / 4.48 | 0.356 |
| adopted | RG 2 um, tail 75.28 um (the hand analysis's tail for that load) | -100.5 / -105.1 (post) | 448 / 740 (post) | 4.11 / 4.33 (post) | 0.326 (post; ff 0.434) |

What each cost: RG halved takes 8 % of the swing (2.1 kohm across the secondary) and gives
1.0 dB at VTUNE 0, nothing at 1.2 V; the tail alone buys swing but little phase noise (RG's
frequency noise does not care, and the mirror's own noise grows with it: its reference
device 26 % of L at 1.2 V pre-layout); the adopted pair costs 0.3 mA (4.33 mA worst at tt,
5.09 at ff, row 3 holds) and no tuning range (19.91-22.12 GHz post-layout, as before); the
gate creep halves with RG and the settle gate passes at 12 ns.  Out of reach here: the
thesis's route (reference line 1414), the varactors' DC level through a centre tap on the
secondary, removes RG altogether -- by the table at most 33 % of L, -1.7 dB, -102.2 dBc/Hz --
and still misses the 3 dB; with it the swing at VTUNE 0 or the tank's Q must rise as well
(the pair's shot and base-resistance noise is now the largest part).  The centre tap changes
the transformer (its field solve, its LVS recognition) and is left for the next round.

## Specification, the ledger and the unmet list

`spec/spec.toml` holds the brief's ten rows; `spec/deliverables.toml` (the ledger) every
cell, command, layout rule, view, fault and CI item the brief asks for, each with its
proof: tests under `tests/cases` that must exist, run and pass in this run, or a check's
result file in the spine run folder that must say `ok`.  Nothing marks an item done by
hand (`deltatank/ledger.py` refuses any other key).

The unmet list is one list, printed by `make test` at the end of every run (and written
to `runs/ci/unmet.json`): every binding row not met -- a row measured and failing says so
with its worst point, what is not measured yet is named condition by condition -- every
stretch row not measured at all, and every ledger item not proven, with "not built" when
its proof does not exist yet; the next release's cells are in it, marked.  It is empty
only when all are.  No release is cut while it holds an entry.  Rows hold over their whole
`need`: rows 1 and 3 at tt, ss and ff and at -40, 27 and 125 C; rows 1, 2, 3 and 6 for
each VCO variant (vco_x and vco_xdb).  CI measures them post-layout at tt and at the two
extreme corners ss and ff (27 C; `make corners`) and at tt at -40 and 125 C (`make temps`).

`python -m deltatank.spec runs/vco_x/measured.json` prints the specification table of a
run; `python -m deltatank.ledger runs/vco_x` the unmet list as far as it can be judged
without running the tests (`make`'s report prints it too).

## Notes

- The kit's varactor card fails hot: `sg13_hv_svaricap`'s well-substrate diode
  (`$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_svaricaphv_mod.lib:82`,
  `.model dsubw d ... vj = 0.1 ... php = 0.457`) has a bottom built-in potential of 0.1 V,
  which ngspice's temperature scaling drives to NaN above ~85 C; with the well
  reverse-biased the transient stops at t = 0 ("Timestep too small ... dsubw").  Above
  27 C the bench writes a fixed copy into each run folder (`deltatank.kit.shadow_hot_varactor`:
  cornerMOShv.lib with its includes pointed back at the kit but for the varactor cards,
  whose copies carry the junction's own sidewall potential 0.457 V as vj); ngspice takes
  the library in the deck's folder before its sourcepath.  Nothing is committed or
  written into the kit.  At 27 C the fixed varactor's C and Q equal the kit's to 1e-9;
  at 125 C the kit's card stops and the copy runs (`tests/cases/test_hot_varactor.py`).
  The mismatch sections' card (`sg13g2_svaricaphv_mod_mismatch.lib:86`) gets the same fix.

- The kit's inductor has no SPICE model; the transformer model is the project's own
  (section "Transformer model and field solve").
- klayout-pex 0.6.12 has no device mapping for the kit's inductors; `scripts/install_kpex.sh`
  adds one to its tech file in `.venv-kpex` so layouts holding coils extract.
- A test that finds no kit reports `nokit` and the run does not pass.
- The guard ring around the tank has one slit (1 um, top middle) through all its layers:
  a ring closed in any conductor is a shorted turn.  PEEC of the transformer at 21 GHz with
  the ring 6 um out: Metal1 closed takes 7.5 % off L1 and 42 % off Q1; cutting only the
  Metal1 changes nothing (the p+ under the cut bridges it with ~1 ohm); even a metal-free
  p+ ring (kit ITF Activ 1 ohm/sq, ~330 ohm around) takes 27 % off Q1.  The ring check
  holds the ring to one slit of at most 2 um, tied down every 10 um at most, with no metal
  loop around the coil (`signoff/ringcheck.py`).
- The kit's varactor card (`sg13_hv_svaricap`, mosvar with `swigate = 1`) carries gate
  tunnelling: the RF swing on the gates rectifies into a DC gate current (~11 uA
  post-layout at VTUNE 0) that flows out through the gates' DC-return resistors RG.  With
  RG = 21 kohm the gates' common mode crept up by 0.115 V with a ~10 ns time constant
  (f -0.5 %, amplitude -5 % from 12 to 40 ns); RG was then ~2.1 kohm (+13 mV, ~1 ns) and
  is ~1.05 kohm since issue 23 (phase noise), and the bench's settling gate catches a point
  that has not settled.
- Two KLayout runs that load the kit's PCell library at the same time must not share a
  TMPDIR: the library writes and deletes `$TMPDIR/via_stack_code_pre.py` while it loads
  ("PCell npn13G2 not found").  `deltatank.runs.layout` gives each run its own.

## Transformer model and field solve

The tank transformer is three concentric single turns on TopMetal2 (`deltatank/coil.py`):
an outer primary ring (od 140 um, w 8, centre tap VCC), the secondary (od 119, w 10) and an
inner primary ring (od 94, w 8), spacings 2.5 um, the two primary rings in parallel, joined
below the coil outside every IND marker (TopVia2 + a TopMetal1 bar under the secondary
lead).  The kit LVS extracts three devices (inductor3 + two inductor), each with its
w, s and d = od - 2w seen; a ring changed by 5 % fails LVS on that ring
(`tests/cases/test_coil_lvs.py`).

Why P-S-P: stacked coils never extract as two devices, and two concentric rings stop near
k = 0.57; a secondary between two primary rings couples to both.  The choice weighed:

| | two rings (old) | P-S-P (drawn) |
|---|---|---|
| k at 21 GHz (PEEC, lead ends) | 0.47 | 0.66 |
| L1 / L2 [pH] | 120 / 72 | 157 / 224 |
| L2/L1 | 0.6 | 1.4 |
| Q1 / Q2 (PEEC, no substrate) | 12 / 16 | 19 / 13 |

L2/L1 = 1.4 is what the geometry gives (the parallel primaries have less inductance than
the ring between them): the varactor sees ~0.8 of the primary swing, which the thick-oxide
MOS varactor tolerates; the flattening of its C-V curve at that swing is weighed in the
milestone-1 hand analysis.  The high mode stays 2.2x above the low one at both VTUNE ends
(passive tank, `tb_modes`; a bench gate).

**The model** (`python -m deltatank.coil --od 90u --w 8u --metal TopMetal2`, or `--block
vco_x`): a quasi-static PEEC of exactly the drawn metal (`deltatank/peec.py`), meshed from
the drawn rectangles (issue 15): the ring arms as 12 straight strands graded across the
width x 4 filaments across the thickness; every corner (with half a ring width of both
arms), each ring end with its lead (a ring width along the arm beyond the lead), the
centre-tap arm with its notch bump and tap, the TopMetal1 stubs, join and bridges as
in-plane cell meshes (cells <= 1 um across a lead, <= 4 um along it, 4 rows across a
ring, 3 filaments across the thickness), so current turns and spreads where the metal
does and junctions lie where the metal meets; each TopVia2 cut a branch of the ITF RPV
between the cells above and below it; a port a node on the edge where its lead ends.
Partial inductances by Hoer-Love's exact bar formula near, Grover's filament formula far;
R from the kit ITF sheet resistance and thickness.  The drawing is symmetric about x = 0:
the PEEC solves its half in the odd and even mode (`peec.MirrorSolver`, equal to the whole
structure's solve to 1e-9), 6900 filaments, ~20 s.  Until issue 15 the lead region was
bars joined at conductor centre lines and the corners mitered strands: the primary's DC
resistance came out 10 % above a square count of the drawn metal in the field solve's
geometry (5.8 % at the lead ends), and L1 3.4 % above the field solve.  Skin and
proximity effect follow from the filaments (the "stated formula"): R_ac/R_dc of the
primary is 2.5 at 21 GHz.  Tests hold the PEEC to Grover's loop formula at DC (0.9 %),
Ruehli's bar formula, Grover's filament sums for coupled loops (1 %), its bars to the
drawn metal, and each winding's DC resistance to a square count of the drawn metal
(`tests/cases/independent.py`: the layout's regions on a 0.25-um raster, vias at RPV per
cut; 2 %): primary 0.4657 / 0.4619 ohm (+0.8 %), secondary 0.6004 / 0.5958 ohm (+0.8 %),
in the field solve's geometry 0.7479 / 0.7405 (+1.0 %) and 0.7188 / 0.7121 (+0.9 %).

Mesh convergence (`python -m deltatank.coil --block vco_x --mesh-study`, field-solve
geometry, 21 GHz; each parameter refined one step from the model's mesh):

| mesh | filaments | L1 [pH] | L2 [pH] | k |
|---|---|---|---|---|
| the model's | 7330 | 173.28 | 235.28 | 0.6555 |
| cells across leads 1 -> 0.5 um | 15550 | -0.12 % | -0.09 % | +0.09 % |
| cells along leads 4 -> 2 um | 9766 | -0.07 % | -0.02 % | +0.01 % |
| filaments across cells 3 -> 4 | 9460 | 0.00 % | -0.01 % | +0.01 % |
| rows across a ring 4 -> 6 | 9742 | +0.04 % | -0.07 % | +0.16 % |
| strands 12 -> 16 | 7618 | 0.00 % | -0.02 % | +0.04 % |
| filaments across strands 4 -> 6 | 7762 | -0.07 % | -0.08 % | +0.03 % |
| junction reach 1 -> 1.5 ring widths | 7498 | -0.01 % | -0.01 % | -0.03 % |
| corner reach 0.5 -> 1 ring width | 7834 | -0.07 % | -0.02 % | -0.08 % |
| all eight at once | 34140 | -0.37 % | -0.45 % | +0.24 % |

One step of any parameter moves L1, L2 and k by < 0.2 %; all eight at once (13 min,
15 GB) by up to 0.45 %: the model's L are ~0.4 % high against the finer mesh, its k
0.24 % low.  One SPICE subckt (`p1 p2 pc s1 s2 sub`) serves pre- and post-layout: the
3x3 L matrix of the half windings and the secondary, R1/2 per half and R2, and the coil's
capacitance (`deltatank/coilcap.py`: 2-D field sum on the ITF stack, checked against a
marker-less kpex run; the guard ring, a substrate tap, as one more conductor at the
substrate's potential, by the same sum: 2.5 fF per primary half inside the markers)
lumped by energy: C/3 at the winding ends, the primary's other 2C/3 at the tap.  At the
lead ends, 21 GHz: L1 155.9 pH, L2 221.7 pH, k 0.670, R1 1.21 ohm, R2 2.35 ohm, Q1 17.0,
Q2 12.4 (before issue 15: 159.7, 227.5, 0.663, 1.13, 2.27, 18.6, 13.2).  The post-layout
netlist takes the coil capacitance from the model only (kpex cannot see the metal under
the IND marker; the leads outside it, and their capacitance to the guard ring, are
kpex's), and de-embeds only what the kit's varactor model holds (`make pex` prints the
table per net pair, with the kit line).

**Model against the field solve** (`make xfmr`, at 21 GHz, the field solve's geometry:
leads joined by port bridges; stored result `tests/cases/em_vco_x_xfmr.json` with the hash
of the drawing it was solved for; CI fails when the drawing no longer has that hash):

| | model | field solve | difference | limit (spec [xfmr]) |
|---|---|---|---|---|
| L1 [pH] | 178.0 | 179.4 | -0.8 % | 3 % |
| L2 [pH] | 241.1 | 239.0 | +0.9 % | 3 % |
| k | 0.656 | 0.670 | -2.1 % | 3 %, with its sign |
| R1 [ohm] / Q1 | 1.67 / 14.1 | 1.21 / 19.6 | +38 % / -28 % | 35 % (R1 misses) |
| R2 [ohm] / Q2 | 2.61 / 12.2 | 2.10 / 15.0 | +24 % / -19 % | 35 % |

Before issue 15 (the old model against the old field solve): L1 184.7 / 178.6 (+3.4 %), L2
247.1 / 238.0 (+3.8 %), k 0.646 / 0.673 (-3.9 %), R1 1.61 / 1.20 (+34 %), R2 2.52 / 2.00
(+26 %).  The field solve was regenerated in issue 15 with each face's coth term at the
half thickness t/2 (`make em`, 26 min here with the numba compile): L1 +0.5 %, L2 +0.4 %,
k -0.4 %, R1 +0.8 %, R2 +4.9 % against the old fixture.

L1, L2 and k now hold 3 %.  R1 does not hold 35 %, and the reason lies in the metal loss,
not in the mesh of either side: the PEEC's R converges (8 filaments across the thickness
where it has 4, or 24 strands where it has 12, move R1 by +1.0 % and +0.7 %, both upward;
its DC resistance meets a square count of the drawn metal within 1 %), and the field
solve's does too (metal faces at 2.6 um where they were 3.5 um: R1 -0.7 %, L1 +0.1 %,
k -0.2 %).  The field solve's R_ac/R_dc of the primary is 1.63, about what a strip's
perimeter alone gives at this skin depth (0.63 um) with no crowding to its edges or to
the facing winding; the PEEC's is 2.1 (2.2 with the coil's capacitance), as a coupled
winding's proximity effect would make it.  So the transformer stands in the unmet list
(`spec/deliverables.toml`, item `xfmr_model`) with R1 at +38 % after three recorded
attempts (the lead region meshed as drawn; the field solve's thickness term corrected;
both sides' meshes refined); `make xfmr` exits 1, and `make` goes on (a miss is a
measured figure, not a broken flow).
From issue 6 to 14 the tolerance stood at 6 % on the claim that the field solve's surface
impedance is itself off by more than 3 % on 3-um TopMetal2; an independent check (issue
15) found the field solve good to ~1.5 % at 21 GHz and the error in the model's lead
region (junctions at conductor centre lines over-count the current path), so the limit
is back at 3 % and the model is what must change (issue 15).  R and Q carry the field
solve's stated 35 % (a model R at 0.5x or 2x fails); k is compared with its sign, so a
secondary wound the other way round fails.

**The guard ring** (field solve, 21 GHz, each pair on the same mesh; PEEC in brackets):

| ring | L1 [pH] | Q1 | L2 [pH] | Q2 |
|---|---|---|---|---|
| slit through all layers (drawn), mesh 1.75 | 179.4 | 19.6 | 239.0 | 15.0 |
| slit closed in Metal1 (a shorted turn), mesh 1.75 | 163.3 (-9.0 %) [-8.2 %] | 10.6 (-46 %) [-38 %] | 223.7 (-6.4 %) [-5.7 %] | 10.2 (-32 %) [-27 %] |
| no ring, mesh 1.52 | 177.4 (drawn: +1.1 %) | 20.4 (drawn: -4.0 %) | 237.3 | 15.4 |

(The field solves of `make em`, issue 15; the no-ring geometry was meshed finer by the
memory guard's count.  Before issue 15, on one 1.15 mesh: drawn 178.9 / 19.8, no ring
176.6 / 20.5.)

The closed ring moves L1 and Q1 far past 3 %, so the ring changed: cutting only its Metal1
left the p+ under the cut as a ~1 ohm bridge (PEEC: no change), and a metal-free closed p+
ring still took 27 % off Q1 (20 % in the field solve), so the slit goes through all its
layers.  With the slit, what is left (L1 +1.1 %, Q1 -4 % against no ring) is the ring's
capacitance and its lossy sheets, no loop current (the PEEC sees no change; the ring's
capacitance in the model, 2.5 fF per primary half inside the markers, moves its L1 by only
+0.05 %: its substrate is a grounded plane at the silicon surface, which already takes
what the ring takes in the field solve, whose silicon is a lossy dielectric); the Q
difference lies within the field solve's ~25 % on Q.  The ring check holds it to one slit of at most 2 um, contacts every 10 um, and no
metal loop around the coil; deleting the ring still fails it.

## Field solve (`make em`)

`scripts/install_emerge.sh` puts emerge 2.8.9 (3-D FEM: gmsh, numba, MKL PARDISO) and
klayout 0.30.12 in a Python 3.11 venv `.venv-em` (idempotent; no network at run time).
`.venv-em/bin/python -m signoff.em GEOM.json OUT.json [--freqs 21e9,5e9] [--threads 3]`
solves one transformer geometry (metal-only GDS + ports, written by `deltatank.coil`) and
writes OUT.json atomically: per frequency the 2x2 Z of the full structure (differential
ports), L1, L2, M, k, R1, R2, Q1, Q2, plus mesh, solver settings, emerge version and the
geometry's hash.  Bad input stops with one line.  `make em` runs the install, writes the
block's geometries and solves each of them (see the Makefile).

- Half model (x <= 0): a PEC wall at x = 0 is the differential symmetry plane; each port is a
  lumped port (50 ohm reference) in the 1 um gap of its bridge, and Z_full = 2 Z_half
  (checked against a full model of a loop: 0.03 % in L).
- Stack from the kit ITF (`sg13g2_typ.itf`, bottom-up): the oxides merged into one slab of
  series eps_r 4.20, air above; silicon 50 ohm*cm, eps_r 11.9, 300 um, PEC below; outer
  walls PEC at max(150 um, 1.5 x layout size) from the layout, air as high.  TopMetal1/2
  are bodies with a surface impedance from sigma = 1/(RPSQ*THICKNESS), each face's
  finite-thickness factor coth(gamma t/2) (the half thickness it carries; issue 15);
  Metal1 and Activ (p+, `sheet` ohm/sq) are resistive sheets; each TopVia2 array is one
  block of the arrays' conductance.
- Accuracy (sample transformer, od 82/60 um, 21 GHz): L and k move 0.3 % from a 3 to a 2 um
  mesh and 0.05 % on to 1.8 um; 1.5x the box moves L 0.2 %.  Q only to ~25 % (metal loss
  from surface impedance).
- Cost: ~55k tetrahedra, 8.5-9.5 GB, ~45 s per frequency on 3 threads (+ ~1 min set-up);
  the first run compiles numba for ~8 min (cached in `.venv-em`).  Above `--max-tets`
  (58000 outside the metal, ~11 GB) it re-runs itself with a 1.15x coarser mesh, up to 5
  times, and records it (`mesh.auto_coarsened`): the vco_x transformer (od 140 um) ends
  at 1.75x (3.5 um on the metal, ~0.5 % in L by the study above), 8 GB, 95 s in all.
- emerge by default clips every |S_ij| to 1 and power-normalises each S column
  (`Settings.mw_cap_sp_single`, `mw_cap_sp_col`); both are turned off, as for a nearly
  lossless coil they falsify R and Q.
