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
| `make` | sets up the Python environment, builds the crate, writes every primitive case into `build/`, places the kit PCell twins and runs `signoff run signoff/primitives.toml` |
| `make test` | cargo tests, pytest, the guard-ring rule on every written GDS, then `signoff run signoff/primitives.toml`, whole |
| `make check-rings` | the guard-ring rule alone, on a fresh build of the cases |

The binary takes two commands.

    irolay build primitives [--cases tests/cases/primitives.toml] --out build
    irolay check-rings build/gds/*.gds

`irolay build primitives` writes `build/gds/CELL.gds`, `build/spice/CELL.spice` and
`build/lef/CELL.lef` for every case of the case file. An illegal parameter stops it with a
non-zero exit and a message that names the case, the parameter, its value and the rule, for
example `nmos_hv_probe.fingers = 0: must lie from 1 to 100, the kit's largest finger count`.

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
| `MosArray` | sg13_hv_nmos or sg13_hv_pmos, finger width, length, fingers, straps | interdigitated fingers sharing diffusion inside ThickGateOx, gates joined by a poly bar and strapped on Metal1, one diffusion net strapped on Metal1 below the fingers and the other on Metal2 across them, n-well around a pmos |
| `SubstrateRing` | inner box, width, net | closed p+ Activ loop with contacts at minimum pitch and a Metal1 loop |
| `NwellRing` | inner box, width, net | closed n+ Activ loop with contacts and a Metal1 loop, inside an n-well that covers all it encloses |

A finger must hold one contact, so it is at least 300 nm wide (Cnt.a + 2 Cnt.c). The shortest
gates are 450 nm for sg13_hv_nmos (Gat.a3) and 400 nm for sg13_hv_pmos (Gat.a4). Widths and
lengths are multiples of 10 nm, so that every centred contact stays on the 5 nm grid.

The cases in `tests/cases/primitives.toml` are drawn inside their rings (a substrate ring for an
nmos, an n-well ring for a pmos) and carry the ports below, labelled on metal in the top cell.

| Port | Layer | Net |
|---|---|---|
| D | Metal2, or Metal1 with `straps = "drain_metal1"` | drain |
| G | Metal1 | gate |
| S | Metal1, or Metal2 with `straps = "drain_metal1"` | source |
| B | Metal1 ring | substrate or n-well |

## Guard-ring rule

RC extraction cannot see a guard ring, so `irolay check-rings` reads the written GDS back and
fails, naming the cell and the gate's position, unless every MOS gate (GatPoly over Activ) is
enclosed by a closed ring of the right kind. A gate outside an n-well needs p+ tie Activ around
it, and a gate inside an n-well needs n+ tie Activ inside the same n-well. The ring must also
carry a closed Metal1 loop, and its contacts, grown by half the minimum contact space, must form a
closed loop too, which fails wherever two neighbouring contacts sit further apart than the
generator's 340 nm pitch. Each test is a flood from outside the layout over a grid made of every
shape edge.

## Results

From `signoff run signoff/primitives.toml` on the cases above (run of 2026-12-19): DRC, LVS,
extraction and the LEF checks pass on all six cells, and the fault `ring_removed` is caught by the
ring rule. The parity rows wait for the parity bench and stand on `signoff/pending`.

| Cell | Device | Area (um2) |
|---|---|---|
| nmos_hv_min | sg13_hv_nmos w=0.3u l=0.45u ng=1 | 8.44 |
| nmos_hv_mid | sg13_hv_nmos w=8u l=0.45u ng=4 | 24.24 |
| nmos_hv_large | sg13_hv_nmos w=32u l=0.5u ng=16 | 72.55 |
| pmos_hv_min | sg13_hv_pmos w=0.3u l=0.4u ng=1 | 11.06 |
| pmos_hv_mid | sg13_hv_pmos w=8u l=0.4u ng=4 | 28.58 |
| pmos_hv_large | sg13_hv_pmos w=32u l=0.4u ng=16 | 73.19 |

## Layout of the repository

| Path | Contents |
|---|---|
| `src/` | the crate and the `irolay` binary |
| `benches/study/` | ngspice decks of the design studies in `doc/design_review.rst` |
| `flows/` | KLayout Python (PCell twins) |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | design review table |
| `tests/cases/` | inputs the project writes |
| `tests/faults/` | deliberate test bugs, planted by signoff |
