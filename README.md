# irolay

irolay is a Rust library of typed analog primitives for the IHP SG13G2 process at 3.3 V. One
description of a block writes its SPICE subcircuit, its GDS (through gds21) and its LEF (through
lef21), so the netlist and the layout are made from the same fields and cannot drift apart. The
first block it is built for is the envelope-driven phase injector of the multiband linear CMOS
power amplifier in *A Study on Multiband Reconfigurable Linear CMOS Power Amplifier for Mobile
Applications* (section 3.6.2, Phase (Capacitance) Injection).

## Commands

| Command | What it does |
|---|---|
| `make` | sets up the Python environment, builds the crate, writes every primitive case and the injector into `build/`, places the kit PCell twins and runs `signoff run` on `signoff/primitives.toml` and `signoff/phase_injector.toml` |
| `make test` | cargo tests, pytest, the guard-ring rule on every written GDS, `signoff run` on both configurations whole, the extracted-geometry comparison of every primitive with its twin, then the injector's sizing report with the simulated figures beside the predictions |
| `make injector` | writes the injector's subcircuit, its sizing report and the setup its benches include into `build/` |
| `make sizing-report` | the sizing report again, with the figures of the last signoff run on the injector beside the predictions |
| `make device-table` | runs the hv MOS unit devices at every corner and rewrites the device table the sizing reads |
| `make check-rings` | the guard-ring rule alone, on a fresh build of the cases |
| `make twins` | places the kit PCell twin of every MOS, rppd, cap_cmim and varactor case in `build/twins/` |
| `make parity-geometry` | compares the devices that the last signoff run extracted from each primitive and its twin |
| `make varactor-cv` | runs the varactor unit at every corner of the injector's specification and rewrites its C-V table |

The binary takes three commands.

    irolay build primitives [--cases tests/cases/primitives.toml] --out build
    irolay build phase_injector [--simulated build/sizing/simulated.csv] --out build
    irolay check-rings build/gds/*.gds

`irolay build primitives` writes `build/gds/CELL.gds`, `build/spice/CELL.spice` and
`build/lef/CELL.lef` for every case of the case file, and `build/spice/twin_CELL.spice`, the same
subcircuit under the twin's name, for every case that has a kit PCell twin. Beside every `.spice`
it writes a `.cdl` of the same subcircuit for the kit's KLayout LVS, whose reader takes kit devices
as M, R and C element lines only, not as X calls. An illegal parameter stops it with a non-zero exit and
a message that names the case, the parameter, its value and the rule, for example
`nmos_hv_probe.fingers = 0: must lie from 1 to 100, the kit's largest finger count`.

The project needs the `signoff` command of this machine to sign a block off. It runs DRC with the
kit's KLayout deck, LVS with Magic and Netgen, extraction with Magic, the LEF checks, the benches
of the specification and the fault catalogue. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure left stands on `signoff/pending`, which CI
prints at the end of every run.

## Primitives

Every primitive is a typed value. Its constructor checks the parameters against the kit's rules
and returns an error that names the parameter, its value and the rule, and `build()` returns the
layout cell, the flat subcircuit of kit devices and the pins. Geometry is in integer nanometres.
Rule values live in `src/tech/sg13g2.rs` under their names in the SG13G2 layout rules document.

| Primitive | Parameters | Layout |
|---|---|---|
| `MosArray` | sg13_hv_nmos or sg13_hv_pmos, finger width, length, fingers, straps | interdigitated fingers sharing diffusion inside ThickGateOx, gates joined by a poly bar strapped on Metal1, one diffusion net strapped on Metal1 below the fingers and the other on Metal2 across them (or both on Metal1 when tied), contacts spread over each stripe and Metal1 over its whole length, n-well and thick oxide 0.62 um around a pmos, all as the kit's hv PCells draw them |
| `CentroidPair` | device, finger width, length, fingers per unit, units of A and of B, dummies, line or grid, shared source or shared gate and source | units of an even finger count in a common-centroid order, dummy fingers at both ends of every row with every terminal on the source net, drains on a Metal2 track per device, gates on Metal2 tracks, sources on a Metal1 strap; a grid's second row is drawn upside down and its tracks are joined on Metal3 |
| `Mirror` | device, finger width, length, fingers per unit, reference and output units, dummies, line or grid | a `CentroidPair` sharing gate and source, the reference diode-connected inside every unit |
| `ResString` | segment width and length, segments, series or parallel | straight rppd bodies side by side under one SalBlock, pSD and EXTBlock, contacted GatPoly heads joined on Metal1 |
| `CapArray` | unit width and length, rows, columns | cap_cmim units on one Metal5 bottom plate, top plates joined on TopMetal1, both plates brought down to Metal1 through their own via stacks |
| `VaractorArray` | finger width, length, fingers, rows | rows of sg13_hv_pmos fingers with source and drain tied on Metal1, in an n-well of their own that an n-well ring on the same net encloses, and an n+ tie strip on the same net below each row that the ring alone leaves more than LU.a from a tie |
| `SubstrateRing` | inner box, width, net | closed p+ Activ loop with contacts at minimum pitch and a Metal1 loop |
| `NwellRing` | inner box, width, net | closed n+ Activ loop with contacts and a Metal1 loop, inside an n-well that covers all it encloses |

A finger must hold one contact, so it is at least 300 nm wide (Cnt.a + 2 Cnt.c). The shortest
gates are 450 nm for sg13_hv_nmos (Gat.a3) and 400 nm for sg13_hv_pmos (Gat.a4). MOS widths and
lengths are multiples of 10 nm, so that every centred contact stays on the 5 nm grid. An rppd
segment is at least 0.5 um wide and long (Rppd.a, Rppd.e). A cap_cmim unit is at least 1.14 um on
a side (MIM.a) and 1.3 um2 in area (MIM.f), so 1.14 um by 1.15 um is the least unit on the 10 nm
step, and at most 1 mm on a side (the kit's cmim_maxLW), 5625 um2 in area (MIM.g) and 8 pF (the
kit's cmim_maxC). A line of a `CentroidPair` needs at most one odd unit count and a grid needs two
even ones, because no common-centroid order exists otherwise. Where the counts differ, the row
ends are shared by the devices in proportion to their units.

The cases in `tests/cases/primitives.toml` are drawn inside their rings (a substrate ring for an
nmos and for the passives, an n-well ring for a pmos; the varactor carries its own) and carry the
ports below, labelled on metal in the top cell.

| Primitive | Ports, in subcircuit order |
|---|---|
| `MosArray` | D G S B |
| `CentroidPair`, shared source | DA GA DB GB S B |
| `CentroidPair`, shared gate and source | DA DB G S B |
| `Mirror` | IN OUT S B |
| `ResString` | PLUS MINUS B |
| `CapArray` | PLUS (top plate) MINUS (bottom plate) B |
| `VaractorArray` | G W (well, source and drain) |

Latch-up sets how far P+ Activ in an n-well may lie from an n-well tie (LU.a, 20 um, in the kit's
extra rules). A MOS array, pair or mirror has at most two rows of fingers at most 10 um long, so
its ring stays within about 11 um of every finger even at the largest legal sizes (a unit test
samples them). A varactor array stacks any number of rows, so `VaractorArray` counts the reach of
the ring along x to its sides and along y to its ends, and from the bottom row up draws an n+ tie
strip below every row that neither the ring nor the strip below reaches. The strip keeps pSD.d1
from the implants and the Metal1 space from the gate bar below, which adds 210 nm to that row's
pitch. var_tie_inside keeps every finger within 19.96 um of its ring without a strip, var_tie_past
(fingers 10 nm longer) needs one strip and var_wide nine, and the fault `varactor_ties_removed`
takes the strips out again, so that DRC must fail on var_tie_past. LU.b, the same distance for N+ Activ to a
substrate tie, is checked by the kit's deck on whole Activ shapes, and every Activ of a primitive
ends a few micrometres from its substrate ring.

MIM.gR recommends at most 174,800 um2 of MIM on a whole chip. `CapArray` refuses an array over it,
but signoff checks the cells of `signoff/primitives.toml` together in one layout, so the sum over
all cap_cmim cases and twins counts. A case list with several large arrays can fail MIM.gR
although each array passes alone, and that is not a fault of the generator. The cases and their
twins here hold about 7,000 um2 of MIM.

## Guard-ring rule

RC extraction cannot see a guard ring, so `irolay check-rings` reads the written GDS back and
fails, naming the cell and the gate's position, unless every MOS gate (GatPoly over Activ) is
enclosed by a closed ring of the right kind. A gate outside an n-well needs p+ tie Activ around
it, and a gate inside an n-well needs n+ tie Activ inside the same n-well. The ring must also
carry a closed Metal1 loop, and its contacts, grown by half the minimum contact space, must form a
closed loop too, which fails wherever two neighbouring contacts sit further apart than the
generator's 340 nm pitch. Each test is a flood from outside the layout over a grid made of every
shape edge.

## PCell twins and parity

Every primitive must extract to the same device as the kit's SG13_dev PCell of the same size.
`flows/pcell_twins.py` places a twin of every MOS, rppd, cap_cmim and varactor case (nmosHV,
pmosHV, rppd with its segments, cmim units, pmosHV with source, drain and well tied) and adds the
wiring, bulk tie, the varactor's n+ tie strips and the labels that checking and extraction need,
drawn in the same way as the primitive's. The twins are cells of `signoff/primitives.toml`, so they pass DRC and LVS against
the primitive's own subcircuit, and signoff extracts both.

The parity bench (`benches/parity.sp`, written from the case file by `benches/parity_deck.py`)
instantiates each primitive beside its twin, and `benches/parity.py` prints the absolute
difference of each pair at every corner of the parity rows.

| Figure | Bias and method |
|---|---|
| `id_pct` | drain current at Vgs = 1.65 V, Vds = 3.3 V and at Vgs = 3.3 V, Vds = 0.1 V (magnitudes for pmos) |
| `cgg_pct` | gate capacitance from the AC gate current at 1 MHz with drain, source and bulk at AC ground, at both points |
| `res_pct` | 0.1 V from PLUS to MINUS with B grounded |
| `cap_pct` | top plate driven at 1 MHz, current through a 0 V source on the bottom plate, so plate to substrate is left out |
| `var_pct` | gate driven at 1 MHz, current taken through W, at V_GW = -1.5 V and -0.45 V |

Bench netlists carry capacitance only, so the drain current and the resistance differ only where
the extracted device sizes differ. `make parity-geometry` compares the extracted devices
themselves: W, L, the finger count and m exactly and AS, AD, PS and PD within 1% finger by finger.
Where source and drain are one net, as in the varactor, Magic gives the diffusion that no finger
claims to one finger of its choice, so those fingers are compared by their totals of AS + AD and
PS + PD over the net. A case that fails and is listed as `irolay:check:parity_geometry:CASE` on
`signoff/pending` is printed as open; a listed case that passes fails the comparison.

## Varactor C-V

`tools/varactor_cv.py` runs `benches/varactor_cv.sp`, the varactor unit of the injector
(sg13_hv_pmos, W 10 um, L 1 um, 4 fingers, source, drain and well tied) at every corner of
`signoff/phase_injector.limits.toml`, and writes `src/design/phase_injector/varactor_cv.csv`:
C = Im(I)/(omega V) of the gate at 0.9 GHz and 1.88 GHz for V_GW from -2.5 V to +0.5 V in 50 mV
steps. The table is generated and is not edited by hand. At 1.88 GHz it agrees with the plan's
table within 0.24% at every listed point at tt, ss and ff, and a charge-method transient at tt
agrees within 0.4% at -2.3 V and -0.7 V. From -0.55 V upward the 0.9 GHz values lie up to 4.0%
above the 1.88 GHz ones (11 of the 24 listed points miss 2%), and the charge method lies 3.9%
above at -0.45 V. At tt and -0.45 V the unit shows about 770 ohm in series (the real part of
1/Y, flat from 1 MHz to 1 GHz), and a series RC of that size lowers Im(Y)/omega by 3% at
1.88 GHz. These points stand as expected failures in `tests/test_varactor_cv.py`, and the plan's
statement that its table holds within 2% at 0.9 GHz does not.

## Phase injector

`irolay build phase_injector` writes the injector's subcircuit `build/spice/phase_injector.spice`
(kit devices only, ports VDD VSS RFIN INJ CTL) with its CDL view, the sizing report
`build/sizing/phase_injector.md` and the bench setup `build/benches/phase_injector_setup.spice`.
The layout is not drawn yet.

RFIN is coupled by Cin onto g1, the gate of the class-B detector M1, which Mb and Rref bias
through Riso. M1's current charges CF at vx and passes the limiter Ml and RF into m, the summing
node of a two-stage transimpedance shaper. Its gain stage is the pair Mp1 and Mp2 with the mirror
load Mn1 and Mn2, and its class-AB output stage is M2 (driven from g2) and M3 (driven through
Cac, biased from the bias line by Rb3), with Cc and Rz from g2 to vy. RT feeds vy back to m and
Rq returns m to VSS, so vy_q = V_ref (1 + RT/Rq) - RT I_m with V_ref from Rv1 and Rv2. Ml passes
at most 10 times the current of its diode Mlr, which Mlp feeds from the bias line of Mr, Rbias
and Mt, and that limit is the clamp under the overdrive. The varactor CV has its gate on INJ and
its well on vy (the port CTL), and Cbyp is the RF ground of vy.

Every device has one name, used in the netlist, the sizing code and the documents. A matched
pair or mirror is one primitive (a group) named after both of its devices, for example Mb_M1,
and its dummies, a string's segments and the varactor's rows carry the group's name as a prefix
(`XRiso_R1`, `XCV_M1`). The table below is written by `irolay build phase_injector` into the
sizing report, and a unit test holds this copy to it. Nets are drain, gate and source for a MOS
device, the two ends of a passive, and gate and well of the varactor. The bulk of every pmos
device is VDD and that of every nmos device VSS.

| Device | Primitive | Nets | Value | Role |
|---|---|---|---|---|
| Cin | CapArray | RFIN g1 | 500 fF | couples RFIN onto g1 |
| Riso | ResString | vb g1 | 50.0 kohm (w 0.5 um) | brings Mb's gate voltage to g1 and keeps the carrier off vb |
| Rref | ResString | vb VSS | 270 kohm (w 1 um) | sets the current of Mb |
| Mb | CentroidPair Mb_M1 | vb vb VDD | 40 um / 0.5 um, 8 fingers | diode that biases M1 near class B |
| M1 | CentroidPair Mb_M1 | vx g1 VDD | 40 um / 0.5 um, 8 fingers | common-source envelope detector |
| CF | CapArray | vx VSS | 50.0 fF | detector filter capacitor |
| RF | ResString | n2 m | 1.50 kohm (w 1 um) | detector filter resistor into m |
| Ml | CentroidPair Ml_Mlr | vx gl n2 | 40 um / 1 um, 40 fingers | limiter: passes M1's current from vx to n2, at most 10 times that of Mlr |
| Mlr | CentroidPair Ml_Mlr | gl gl n2 | 4 um / 1 um, 4 fingers | diode reference of Ml |
| Mlp | MosArray | gl vbp VDD | 3.2 um / 0.5 um, 1 finger | feeds Mlr from the bias line |
| Rbias | ResString | vbp VSS | 94.0 kohm (w 1 um) | sets the shaper's bias current |
| Mr | Mirror Mr_Mt | vbp vbp VDD | 8 um / 0.5 um, 2 fingers | diode of the bias line |
| Mt | Mirror Mr_Mt | tail vbp VDD | 128 um / 0.5 um, 32 fingers | tail current of Mp1 and Mp2 |
| Rv1 | ResString | VDD vref | 230 kohm (w 0.5 um) | upper leg of the V_ref divider |
| Rv2 | ResString | vref VSS | 100 kohm (w 0.5 um) | lower leg of the V_ref divider |
| Mp1 | CentroidPair Mp1_Mp2 | d1 m tail | 40 um / 0.5 um, 8 fingers | input device on m |
| Mp2 | CentroidPair Mp1_Mp2 | g2 vref tail | 40 um / 0.5 um, 8 fingers | input device on V_ref |
| Mn1 | Mirror Mn1_Mn2 | d1 d1 VSS | 10 um / 1 um, 4 fingers | diode of the mirror load |
| Mn2 | Mirror Mn1_Mn2 | g2 d1 VSS | 10 um / 1 um, 4 fingers | output of the mirror load |
| M2 | MosArray | CTL g2 VSS | 120 um / 0.5 um, 12 fingers | pull-down of vy |
| M3 | MosArray | CTL g3 VDD | 160 um / 0.5 um, 40 fingers | pull-up of vy |
| Cac | CapArray | g2 g3 | 1.50 pF | couples g2 onto M3's gate |
| Rb3 | ResString | vbp g3 | 25.0 kohm (w 0.5 um) | biases M3's gate from the bias line |
| Cc | CapArray | g2 nz | 300 fF | Miller compensation from g2 |
| Rz | ResString | nz CTL | 6.00 kohm (w 0.5 um) | nulling resistor in series with Cc |
| RT | ResString | CTL m | 10.0 kohm (w 2 um) | transimpedance feedback from vy to m |
| Rq | ResString | m VSS | 6.25 kohm (w 2 um) | from m to VSS, sets vy_q with RT by ratio |
| CV | VaractorArray | INJ CTL | 6 rows of 10 um / 1 um, 4 fingers | varactor, gate on INJ, source, drain and well on vy |
| Cbyp | CapArray | CTL VSS | 1.62 pF | RF ground of vy |

The nets between groups are named, and every other net belongs to one group and carries its
name as a prefix.

| Net | Carries |
|---|---|
| vx | detector output, M1's drain, across CF |
| m | summing node of the shaper |
| g1 | detector gate |
| vb | gate and drain of Mb, the detector's bias reference |
| n2 | Ml's source, between the limiter and RF |
| gl | gate of Ml and Mlr |
| vbp | bias line, the gate of Mr, Mt and Mlp and one end of Rb3 |
| tail | source of Mp1 and Mp2, fed by Mt |
| vref | V_ref from Rv1 and Rv2, the gate of Mp2 |
| d1 | drain of Mp1 and of the load diode Mn1 |
| g2 | gain stage output, the gate of M2 |
| g3 | M3's gate |
| nz | between Cc and Rz |

The sizing code (`src/design/phase_injector/sizing/`) reads the committed device table and the
varactor's C-V table, derives every figure of the hand analysis at tt, ss_rwcs_cwcs,
ss_rbcs_cbcs and ff_rbcs_cbcs, and chooses A_hi (0.44 V, the highest on a 10 mV grid at which Ml
passes 1.3 times the detector current at every corner; A_lo is 20.5 dB below). The steps that
led to the design point, and how its predictions compare with simulation, are in
`doc/phase_injector_study.rst`.

### Benches

Every bench includes `build/benches/phase_injector_setup.spice`, which `irolay build phase_injector`
writes from the sizing: the input range (a_hi, a_lo, a_mid and the overdrive a_od, 10 dB above
A_hi), the lower carrier fc, the supply, the block, RFIN's 50 ohm source, INJ's 1.0 V feed behind 50
ohm with the 2 pF gate load and the 0 V source vpin through which the pin current is taken, and the
carrier marker. A deck adds its envelope, its window marker and its control block, which runs the
deck at 0.9 GHz and again at 1.88 GHz and writes one raw file per carrier, named by its frequency
(`step_900mhz.raw`, `step_1880mhz.raw`). The measurement code reads each raw file under that name
and refuses one whose carrier marker disagrees. `python -m measure.post NAME` prints a bench's
figures from its run folder, and the configuration names it as each bench's post script.

| Bench | Stimulus | Figures |
|---|---|---|
| supply | no input, A_hi and the overdrive | `idd_ma` for each state |
| cv | the overdrive, then AC at INJ with CTL held through a bias tee at each end | `ratio` = C(no input) / C(overdrive), `ratio_wired` with 15 fF added at both ends, `vy_od` |
| quiescent | no input, 30 mismatch samples at tt | `vy_mv`, `vgw_v` |
| stress | A_lo, A_hi and the overdrive, on the netlist signoff hands it | `max_v` over MOS and MIM terminal pairs, `rppd_body_v` beside it |
| envelope | twelve 1% tones at A_mid | `bw_mhz`, -3 dB by projection over 200 ns, `peaking_db` over the 5 MHz tone |
| step | A_lo to A_hi and back at both zero crossings | `delay_ns` of vy, `vgw_delay_ns` of V(INJ) - vy, `inj_kick_mv`, `settle_ns`, `overshoot_pct`, and each delay's `rectifier_ns`, `filter_ns` and `loop_ns` |
| transfer | eleven levels from A_lo to A_hi | `dev_db` against a least-squares power law, `range_db`, `ripple_mv` at A_hi |
| stability | AC current into CTL at rest and with the clamp engaged, a 100 uA kick at rest, a loop-gain run broken at the gain stage's input at rest and at A_mid | `zout_peak_ohm` to 2 GHz, `vy_pp_mv` from 150 ns to 200 ns, `loop_gain_db`, `crossover_mhz`, `phase_margin_deg` |

The step bench steps the envelope between A_lo and A_hi, and the Verilog-A model's bench (not built
yet) will drive the same steps. A falling step out of the limiter's range is slower, because vx
charges far above its in-range level while Ml holds its limit, and it fails the step_delay row on
the schematic. Each delay is split from labelled nets only, so the split also runs on an extracted
netlist: the rectifier part from the step to the first downward zero crossing of RFIN (M1's first
conducting half-cycle), the filter part from there to 50% of the one-period mean of vx, and the loop
part from there to vy's 50% crossing. The mean is centred, so the filter part is negative where vx
runs ahead of the first half-cycle's middle. The stability bench works on a copy of the netlist
signoff hands it. It engages the clamp with 1 kohm from VDD to vx, moves the gate of every MOS
device on m to a break net fed through 1 kH from m and 1 F from the AC drive, and finds the A_mid
state as the DC current into vx that gives vy's mean in a transient at a_mid. Every bench but
stability prints the drift of vy over each window, held within 2 mV by goals, and goals hold the
V_GW delay at 3 ns, the settling time at 150 ns, vy's output impedance peak at 1.5 kohm and its
peak-to-peak after the kick at 1 mV. Goals read only the figures of checks, so each bound figure
comes from a stretch row of the project's configuration with the same bounds, and the goals name
`spec.ROW.schematic` while the block has no layout.

### Results

The figures below come from `signoff run signoff/phase_injector.toml -v` at commit 8c923d5
(2026-12-21), on the schematic at all seven corners and both carriers, with 30 mismatch samples
at tt. The run ends in SIGNOFF OPEN, because the rows that need a layout, an extraction or a
bench not built yet stand on the pending list. Every figure that the run at bf14925 also made
came out the same to its printed digits. Other documents point to this table instead of
repeating its figures. A row of the specification is named by its key, a bound of the project's
configuration by its figure.

| Figure | Limit | Worst on the schematic | Where |
|---|---|---|---|
| envelope_bw | at least 40 MHz | 212.59 MHz | ss_rwcs_cwcs, 1.88 GHz |
| step_delay | at most 3 ns | 2.496 ns | ss_rwcs_cwcs, 0.9 GHz, falling envelope at a rising crossing, steps between A_lo and A_hi |
| cv_ratio | at least 2.0 | 2.183 | ss_rbcs_cbcs, 0.9 GHz |
| transfer_dev | at most 1 dB | 0.280 dB | ss_rbcs_cbcs |
| transfer_range | at least 20 dB | 20.5 dB | every corner |
| supply | at most 1.5 mA | 1.248 mA | ff_rbcs_cbcs, 1.88 GHz, overdrive |
| shaper_q_sigma (stretch) | at most 10 mV | 11.79 mV, unmet | tt, 30 samples |
| `stress.max_v` (goal) | at most 3.6 V | 3.578 V, across CF | ff_rwcs_cwcs, 1.88 GHz |
| `quiescent.vgw_v` (goal) | -1.6 V to -1.2 V | -1.369 V to -1.349 V | seven corners |
| `step.vgw_delay_ns` (goal) | at most 3 ns | 2.508 ns | ss_rwcs_cwcs, 0.9 GHz |
| `step.settle_ns` (goal) | at most 150 ns | 115.7 ns | ff_rwcs_cwcs |
| drift of vy, every bench (goals) | within 2 mV | -1.19 mV | cv, ss_rwcs_cwcs |
| `envelope.peaking_db` | none | 1.81 dB to 3.37 dB | ss_rbcs_cbcs to ff_rwcs_cwcs |
| `step.overshoot_pct` | none | 8.1% to 21.6% of the step | seven corners |
| `step.inj_kick_mv` | none | 3.8 mV to 5.9 mV | seven corners |
| `cv.vy_od`, the clamp | 1.2 V to 1.45 V in the plan | 1.248 V to 1.402 V | ff_rwcs_cwcs to ss_rbcs_cbcs |
| `transfer.ripple_mv` at A_hi | none | 13.8 mV | ff_rbcs_cbcs, 0.9 GHz |
| `stress.rppd_body_v` | none | 4.00 V, Riso | ff_rwcs_cwcs, 1.88 GHz |
| `step.rectifier_ns`, `step.filter_ns`, `step.loop_ns` | none | 0.557 ns, 0.019 ns and 1.919 ns in the slowest step | ss_rwcs_cwcs, 0.9 GHz, falling envelope at a rising crossing |
| `step.loop_ns` at ss_rwcs_cwcs | at most 1.3 ns, the aim of the follower buffer | 1.927 ns, unmet | ss_rwcs_cwcs, 1.88 GHz |
| `cv.ratio_wired` (stretch) | at least 2.15 | 2.033, unmet | ss_rbcs_cbcs, 0.9 GHz |
| `stability.zout_peak_ohm` (goal) | at most 1.5 kohm | 938 ohm at 168 MHz, no input | ss_rwcs_cwcs |
| `stability.vy_pp_mv` (goal) | at most 1 mV | 0.0026 mV | ss_rwcs_cwcs |
| `stability.phase_margin_deg` | none | 43.8 to 49.5 degrees, crossover 137 MHz to 161 MHz | ff_rwcs_cwcs to ss_rbcs_cbcs |
| `stability.loop_gain_db` | none | 48.0 dB to 51.6 dB | ff_rbcs_cbcs to ss_rwcs_cwcs |

The step_delay figure holds for steps between A_lo and A_hi only. A falling step from the
overdrive to A_lo fails step_delay on the schematic.

The follower buffer's aims, a worst step of 2.0 ns, a loop part of 1.3 ns at ss_rwcs_cwcs and a
ratio of 2.15 with 15 fF of INJ wiring, are unmet, because the buffer is not in the block (design
study, follower buffer). The envelope response peaks near 155 MHz (205 MHz at ff_rbcs_cbcs), and the
peaking figure in the table comes from `signoff sim ... envelope --schematic` at seven corners on
the same design, run once the figure was added. With RF four times longer the envelope bench gives
too high a bandwidth to catch rf_length_x4 (design study, predictions against simulation).

### Run time

Each bench at tt, on one core, on the schematic before Cc and Rz were raised (seven `signoff
sim ... --corner tt --schematic --samples 0` runs side by side on an eight-core machine):

| Bench | Simulated time per carrier | Run time, both carriers |
|---|---|---|
| supply | 0.42 us | 77 s |
| cv | 0.19 us and four operating points | 38 s |
| quiescent | 0.04 us, 0.9 GHz only, one sample | 4.5 s |
| stress | 0.64 us | 116 s |
| envelope | 0.35 us | 65 s |
| step | 0.95 us | 153 s |
| transfer | 1.36 us | 217 s |
| stability | 0.2 us after a kick, 0.2 us at a_mid, a DC sweep and four AC sweeps | 31 s to 38 s |

The stability bench was timed at tt in a run of its own while other runs shared the machine. The
other benches take 670 s a corner, and with 29 more mismatch samples at tt about 80 CPU minutes for
the whole configuration. On two cores the injector's spec check alone takes 31 to 40 minutes against
the plan's 20-minute budget, before any extraction. `.ci/run` on a clean clone held to two cores
with taskset took 44 min 10 s at the commit that added the varactor's tie strips, 31 min 26 s of it
in the injector's spec check, and 46 min 31 s at f846c68, the commit that wrote the bench setup once
(36 min 31 s in the injector's spec check, 2026-12-20), and 51 min 30 s at 11ef6e3, the commit after
the stability bench was added (40 min 7 s in the injector's spec check, 2026-12-21). The primitives'
signoff run takes under 5 minutes. The simulated time is the same in both, and the summed run times
of the injector's benches, read from the run folders' file times, differed by 11% to 12% between
runs of the same benches on this machine. An extracted netlist runs slower again by a factor not yet
measured (the plan estimates about three), so the extracted run at seven corners on two cores would
take 60 to 120 minutes at 1.5 to 3 times. Both budgets, 20 minutes for the injector and 45 minutes
for CI, are missed as the benches stand.

## Primitive results

From `signoff run signoff/primitives.toml` on the cases above (`.ci/run` on a clean clone,
2026-12-20): DRC, LVS, extraction and the LEF checks pass on all 26 primitive cells and 20 twins,
the parity rows hold at tt, ss_rwcs_cwcs and ff_rbcs_cbcs, the ring rule catches `ring_removed`
and DRC catches `varactor_ties_removed` (LU.a on var_tie_past); the run ends in SIGNOFF PASS.

| Parity figure | Worst | Pair, corner | Limit |
|---|---|---|---|
| `id_pct` | 0 % | every pair | 1 % |
| `cgg_pct` | 0 % | every pair | 2 % |
| `res_pct` | 0 % | every pair | 1 % |
| `cap_pct` | 0.353 % | cmim_min, ff_rbcs_cbcs | 1 % |
| `var_pct` | 0.167 % | var_min at -0.45 V, ss_rwcs_cwcs | 2 % |

The extracted-geometry comparison (`make parity-geometry` after that run) agrees on all 20 pairs.
The MOS rows' contacts and Metal1 follow the PCell's, so each MOS pair's gate capacitance is now
equal to its twin's (0.166% apart before) and var_large's W net, which lay 1.35% apart in PS + PD,
agrees.

| Cell | Devices | Area (um2) |
|---|---|---|
| nmos_hv_min | sg13_hv_nmos w=0.3u l=0.45u ng=1 | 8.44 |
| nmos_hv_mid | sg13_hv_nmos w=8u l=0.45u ng=4 | 24.24 |
| nmos_hv_large | sg13_hv_nmos w=32u l=0.5u ng=16 | 72.55 |
| pmos_hv_min | sg13_hv_pmos w=0.3u l=0.4u ng=1 | 14.63 |
| pmos_hv_mid | sg13_hv_pmos w=8u l=0.4u ng=4 | 31.88 |
| pmos_hv_large | sg13_hv_pmos w=32u l=0.4u ng=16 | 76.50 |
| pair_min | sg13_hv_nmos 0.3u/0.45u, A 2 and B 4 fingers, order BAB | 26.92 |
| pair_mid | sg13_hv_pmos 2u/1u, 8 and 8 fingers, ABBABAAB, one dummy at each end | 156.89 |
| pair_large | sg13_hv_nmos 3u/1u, 24 and 24 fingers, grid ABABAB over BABABA, two dummies | 420.66 |
| mirror_min | sg13_hv_nmos 0.3u/0.45u, 1 : 2, BAB | 27.29 |
| mirror_mid | sg13_hv_pmos 2u/1u, 2 : 4, BABBAB | 109.54 |
| mirror_large | sg13_hv_pmos 4u/2u, 2 : 8, grid BBBAB over BABBB | 462.57 |
| rppd_min | one rppd w=0.5u l=0.5u | 8.21 |
| rppd_mid | two rppd w=1u l=20u in parallel | 93.48 |
| rppd_large | eight rppd w=1u l=5u in series | 90.79 |
| cmim_min | cap_cmim w=1.14u l=1.15u | 32.04 |
| cmim_mid | cap_cmim w=7u l=7u m=4 | 389.91 |
| cmim_large | cap_cmim w=9.35u l=9.35u m=25 | 3143.8 |
| cmim_long | cap_cmim w=1.14u l=1000u | 8542.8 |
| var_min | sg13_hv_pmos w=0.3u l=0.4u ng=1, tied | 13.21 |
| var_mid | sg13_hv_pmos w=10u l=1u ng=4, tied | 49.53 |
| var_large | 7 x sg13_hv_pmos w=20u l=1u ng=8, tied | 402.35 |
| var_strap | 3 x sg13_hv_pmos w=37.24u l=0.4u ng=19, tied | 205.12 |
| var_tie_inside | 4 x sg13_hv_pmos w=284.8u l=1u ng=32, tied, no tie strip | 2001.4 |
| var_tie_past | 4 x sg13_hv_pmos w=285.12u l=1u ng=32, tied, one tie strip | 2017.5 |
| var_wide | 12 x sg13_hv_pmos w=490u l=0.55u ng=49, tied, nine tie strips | 6810.5 |

## Layout of the repository

| Path | Contents |
|---|---|
| `src/` | the crate and the `irolay` binary |
| `src/design/phase_injector/` | the injector's description, its sizing code, and the device and C-V tables (generated) |
| `benches/` | the parity bench and its deck generator, the varactor C-V deck, the injector's seven benches |
| `benches/study/` | ngspice decks of the studies in `doc/design_review.rst` and `doc/phase_injector_study.rst`, and the follower-buffer attempts with the script that runs the benches on them |
| `measure/` | Python measurement code: parity figures, extracted-geometry comparison, raw-file windows and drift, the figures of every injector bench, and `measure.post`, the benches' post entry |
| `tools/` | generators of committed files |
| `flows/` | KLayout Python (PCell twins, one module per kind in `flows/twins/`) |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | design review table, the injector's design study |
| `tests/cases/` | inputs the project writes |
| `tests/faults/` | deliberate test bugs, planted by signoff |
