# PARE

PARE (Pi And Reduced Elmore) reads a net from detailed SPEF, builds the RC tree behind it and computes
its delays from RC tree theory: the Elmore delay by the downstream sum and by `G T = c`, the
common-path resistances that `G^-1` holds, and the exact 50% delay of the step response by the matrix
exponential. Every figure is held against ngspice, which runs inside the Python process through
libngspice and ctypes.

Release 1 covers bare RC nets driven through a fixed driver resistance: the reference page's hand
nets and the nets that `pare cases` generates on the routing layers of sky130A and ihp-sg13g2. The
parts of the specification that are not built yet are listed, each with its reason, in
`signoff/pending`.

## Running

Two commands do all set-up on a fresh machine. The first runs the main job on the bundled cases and
prints a line per net: its tree nodes and sinks, the worst Elmore delay and exact 50% delay over its
nodes, the worst disagreement with ngspice (the 50% delay against ngspice's, and both Elmore forms
against ngspice's first moment) and both proofs. The second sets up and runs the tests.

```
make run
make test
```

Both make a virtual environment in `.venv` from `python3` (3.11 or newer) and install PARE into it
with numpy and scipy (and pytest and matplotlib for the tests and benches). ngspice 45 with its
shared library `libngspice.so` must be installed; set `PARE_LIBNGSPICE` to the library's path if the
loader can't find it. `.venv/bin/pare check FILE.toml ...` runs the main job on other case
descriptions, from any folder. The installed package is `pare` alone. The signoff benches in
`benches/` run from the repository.

The main job's output on the bundled cases (`pare check tests/cases --workers 2`, 2 min 44 s on two
pinned cores of an 8-core AMD EPYC host that ran other jobs, 2026-12-21), cut short:

```
net               nodes sinks   elmore_ns    delay_ns delay_err_% elmore_err_% monotone bound
branch3               3     2   15.000000   11.077365    9.33e-03     5.56e-06     pass  pass
ihp_001              49     8    0.001099    0.000767    5.64e-03     5.10e-03     pass  pass
...
sky130_102        17530     8    0.264815    0.189150    9.75e-03     8.73e-03     pass  pass
via_junction          9     3    0.027041    0.018856    1.13e-05     1.22e-06     pass  pass
coupling.spef: refused: net victim: coupling capacitor 3 joins victim:1 of net victim to aggressor:1 of net aggressor
...
zero_resistance.spef: refused: net zero_resistance: resistor 2 (zero_resistance:1 ld:A) has resistance 0.0 ohm, not positive
128 nets, 0 refused, 0 with a refusal or a failed proof
worst net sky130_034: 50% delay 2.44e-01% and Elmore 1.08e-01% from ngspice
```

While ngspice runs, a count of the nets done goes to stderr. `--nodes` adds the table of every node
of every net (Elmore by both forms, exact 50% delay, ngspice's 50% delay and first moment), and
`--net NAME` runs that net alone and prints its table.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 and libngspice | playback of every net |
| OpenSTA 3.1.0 (`sta`) | reading back every SPEF, Tcl and SDF file that PARE writes, its own reduction as a second computation, and the input slews and linked libraries of `pare design` |
| `signoff` | the project's sign-off |

`signoff run` on `signoff/pare_sky130.toml`, `pare_cells_sky130.toml`, `pare_ihp.toml` and
`pare_cells_ihp.toml` is the project's sign-off. They run the benches in `benches/`, judge their figures against the rows of
each configuration, judge the written Liberty with signoff's own checks and plant each fault of
`tests/faults` in a copy of the project. Only a run whose last line is SIGNOFF PASS is signed off.
`.ci/run` does all of this on a fresh clone and prints `signoff/pending`.

## Cases

A case is a description in `tests/cases/NAME.toml` and the SPEF that PARE reads, `NAME.spef`. PARE
reads only the SPEF and the driver resistance. The playback decks are written from the description's
own element list or routes by `pare/playback.py`, which cuts wires at its own 1 um pitch, so a fault in
the reader, the builder or the cutter shows as a disagreement with ngspice. `tests/cases/refusal`
holds one SPEF for each net that the builder must refuse. The main job prints each refusal, and for a
net refused by a loop it prints `G^-1` at each load beside the resistance of every path from the driver.

### Generated nets

`pare cases tests/cases` writes 62 nets per kit with fixed seeds and lists them in
`tests/cases/index.csv`. Each net is a Steiner-like route from the driver to one to eight sinks,
10 um to 3 mm of wire in all, on a horizontal and a vertical layer of the kit (met1 to met4, Metal1
to Metal5), with via stacks down to the lowest layer at every pin. Per-layer resistance and
capacitance come from the kit's tech LEF through `pare/tech.py` (r = RPERSQ / width,
c = CPERSQDIST x width + 2 x EDGECAPACITANCE), and a fifth of the nets are routed at twice the
minimum width. `pare/wires.py` cuts every wire into L sections no longer than 5 um.

The drawn length and every route point are snapped to the tech LEF's MANUFACTURINGGRID (0.005 um
on both kits) before any wire is built, and a segment that snaps to nothing is kept at one grid
step. Every written value then follows from IEEE basic operations on grid numbers. The lengths are
drawn through `numpy.exp` and `numpy.log`, whose last bit differs between hosts (numpy picks its
kernels by processor), and a test regenerates the whole set with every result of those two
functions moved by one unit in the last place, up and then down, and finds it byte for byte equal
to the committed files.

| Role | Nets per kit | Use |
|---|---|---|
| `fit` | 22 | tuning of any constant, and the two large nets (2.8 mm with eight sinks, about 2,800 and 17,500 nodes, cut at 1 um and 0.16 um) |
| `unseen` | 40 | the accuracy gates of Release 2, never used for tuning; one holds eight sinks on 10 um of wire |

The generated files say so in their first lines. A test regenerates the whole set and compares it
with the committed files byte for byte.

### Drivers and receivers

Every generated net names its driver arc (cell, input pin and side state) and a receiver at each
sink, in its description and as `*D` cells on the pins of its SPEF. The receivers are drawn from the
net's own seed after its route, among the input pins of the kit's cells (each with its arc's side
state, the other inputs held non-controlling), and every pin receives on some unseen net. The load
of a net is its wire capacitance and the larger of `rise_capacitance` and `fall_capacitance` of each
receiver pin in PARE's own Liberty (`lib/`). Within each kit and role, each net in turn takes,
among the arcs whose `max_capacitance` in that Liberty holds its load, the one that drives the
fewest nets so far, the earlier arc of `ARCS` on a tie. On sky130A the nets above 74.4 fF can only
go to clkbuf_4, and every arc drives four to nine of the 40 unseen nets. On ihp-sg13g2 every arc
holds every net and drives four. The three side states that exist for the Liberty's `when` alone
(o21ai_1 B1 with A1 = A2 = 1, mux2_1 A0 with A1 = 1 and A1 with A0 = 1) drive no net, because twelve
arcs with four unseen nets each would need 48 nets. A net whose load no arc holds is an error that
names it, so the two large fit nets are drawn at 2.8 mm, whose 246 fF on sky130A stays within
clkbuf_4's 257.9 fF.

### Large nets

Up to 2,000 nodes the step response comes from a dense eigen-decomposition. Larger nets are projected
onto a rational Krylov space of the tree (vectors `(G + s C)^-1 C` from the tree-order solver at
`s = 0` and at shifts spread from 1 / max Elmore to Gershgorin's bound on the largest rate). The space
is refined until no 50% delay moves by 1e-6 and no sampled voltage by 1e-7 of the swing.

Elmore delays and three moments are summed by pointer doubling in `pare/moments.py`, so a tree of
any depth takes about log2(depth) vector passes. `python -m benches.million` times them on a
one-million-node random tree and a one-million-section chain (no test is timed).

| Tree | Depth | Figure | Time | Run |
|---|---|---|---|---|
| random, 1,000,000 nodes | 31 | Elmore delay (`random_elmore_s`) | 0.167 s | M1 |
| random, 1,000,000 nodes | 31 | Elmore delay and three moments (`random_elmore_moments_s`) | 0.310 s | M1 |
| chain, 1,000,000 sections | 1,000,001 | Elmore delay (`chain_elmore_s`) | 0.310 s | M1 |
| chain, 1,000,000 sections | 1,000,001 | Elmore delay and three moments (`chain_elmore_moments_s`) | 0.595 s | M1 |

M1 is `python -m benches.million` pinned to one core of an AMD EPYC host with OMP_NUM_THREADS=1, on
2026-12-21, best of three repeats.

## Reduction

`pare reduce NET.spef -o REDUCED.spef --tcl ANNOTATION.tcl [--dnet NETWORK.spef]` reduces every net
to a pi model at the driver pin (O'Brien and Savarino's match of three admittance moments) and a
two-pole model at each load (the Pade [1/2] approximant of the transfer function, with a single pole
at the Elmore delay where that is singular or its poles are not real and negative). Both are taken
with the driver pin driven by an ideal source, so no driver resistance enters them and the command
takes none. For each edge and analysis the moments of all nets of a file are summed at once over one
forest with the pointer doubling of `pare/moments.py`.

Every pi model and Elmore delay written for OpenSTA holds the load capacitance once, taken for each
load as follows:

- a `*L` on the pin wins
- a top-level output port takes `--port-load FARADS`, as OpenSTA's `set_load` does
- an instance pin takes its `*D` cell's pin in `--liberty LIB`: the top of `rise_capacitance_range`
  or `fall_capacitance_range` for max and the bottom for min, as OpenSTA takes them, else
  `rise_capacitance` or `fall_capacitance`, else `capacitance`
- with `--pin-cap-included` the node capacitances already hold every load, and `--port-load` is
  refused beside it

Each edge and analysis therefore has its own pi model where the pins differ. The IHP Liberty gives
ranges on its input pins, so its nets have four. The benches give the generated nets PARE's own
library of each kit and the flow nets the kit's shipped Liberty of the corner.

| File | What it holds | OpenSTA 3.1.0 |
|---|---|---|
| reduced SPEF | `*R_NET` with `*C2_R1_C1` (C2 at the driver pin), `*RC` Elmore delays, `*Q` and `*K` poles and residues, all of the rising edge and the max analysis | keeps the pi model under the rising edge and the max analysis only, and drops the poles |
| Tcl annotation | `sta::set_pi_model` and `sta::set_elmore` where every edge and analysis sees the same pins, else `sta::set_pi_model_cmd` and `sta::set_elmore_cmd` for each edge with `min_max`, or with `max` and `min` apart where a range splits them | sets both edges and both analyses |
| reduced `*D_NET` (`--dnet`) | the pi model as a small detailed net with a branch to each load, of the rising edge and the max analysis | reduces it itself with `read_spef -pin_cap_included` and applies the written model on both edges and both analyses |

Only the Tcl file gives each edge and analysis its own model, so it must be sourced for the falling
edge and for min, and each reduced SPEF says so in a comment under its header. Pins are written in
the Tcl as OpenSTA names them: the delimiter and the SPEF divider become `/`, the SPEF escapes are
dropped (`dpath\.a_reg\.out\[15\]\$_DFFE_PP_:Q` becomes `{dpath.a_reg.out[15]$_DFFE_PP_/Q}`), and an
escaped slash inside a name stays `\/`.

Both reduced SPEF files give their values to 12 significant digits (`0.378556` where the exact
double would print as `0.3785559999999999`). OpenSTA reads every SPEF number into a 32-bit float, so
a rounding of at most 5e-12 lies four orders below what it keeps, and the `reduce` bench printed the
same figures on both kits as with exact values. At 9 digits, the fewest that carry any 32-bit float,
one value in 70 to 100 would reach OpenSTA as a neighbouring float, and at 8 digits the `*D_NET`
read-back figures moved in their printed digits. A detailed SPEF that PARE writes keeps each value
exact.

The `reduce` bench holds PARE's figures on the generated nets to OpenSTA's own reduction and to
every written file read back, and the `two_pole` bench plays every load of the generated nets back
in ngspice behind 1 kohm and 10 kohm.

### Pi networks

OpenSTA 3.1.0 keeps an `*R_NET` under rise and max only, but it reduces a `*D_NET` itself for every
edge and analysis. `--dnet` therefore writes each net's pi model as a detailed net. The driver pin
carries the near capacitance (C2), and the pi resistance leads to the far node `NET:1` with the far
capacitance (C1). Each load hangs by one resistor from the far node, or from the driver pin when its
Elmore delay is below the far node's, and carries a small capacitance at its pin. The resistor is the
load's delay beyond its parent divided by that capacitance.

A node at Elmore delay T adds C, C T and C T^2 to y1, -y2 and y3. The loads' capacitances are placed
first, and the far node's delay and the near and far capacitances are solved from what they leave of
the pi model's moments, so the network has the pi model's three moments to rounding and every load
its own Elmore delay. The loads take 1% of the slack that the bound y2^2 <= y1 y3 leaves to first
order (c_near c_far (r_pi c_far)^2), which keeps at least 99% of the near capacitance. A load at zero
delay hangs from the pin by 1 ohm with no capacitance. A pi model whose near capacitance is below 1e-9
of its total holds all its capacitance at the far node, so each load must then sit at the far node's
delay (to 1e-9) and hangs from it by 1 ohm with no capacitance. Any other load can't be given a
branch, and with `--dnet` its net is refused by name and left out of every written file.

The capacitances hold the receiver pins and output port loads of the rising edge and the max
analysis, as the `*R_NET` does. OpenSTA 3.1.0 ignores `*DESIGN_FLOW "PIN_CAP INPUT_ONLY"` and adds
the Liberty pin capacitance at each load pin unless the file is read with `-pin_cap_included`, and it
adds a port's `set_load` even then. Either puts a pin's capacitance behind a resistor that was sized
for a far smaller one (the pi resistance of a two-load test net came out more than 10% high without
the flag, and that of a net loading an output port more than 10% high with `set_load`). The file's
header comment asks for the flag and for no `set_load` on the output ports that its nets reach.

The `reduce` bench reads the `*D_NET` of both net sets with `read_spef -reduce -pin_cap_included`.
OpenSTA's own reduction returns the written model on both edges and both analyses, but where the
Liberty gives a pin other values on the falling edge or for min, PARE's model there differs from the
written one by exactly that. The figures below are the worst over c_near, r_pi, c_far and the Elmore
delays, in percent of PARE's value, and the written model is compared on every edge and analysis
(run R3).

| Kit | Nets | Written model | Rise, max | Rise, min | Fall, max | Fall, min |
|---|---|---|---|---|---|---|
| sky130A | 62 generated | 1.6e-5 | 1.6e-5 | 1.6e-5 | 1.55 | 1.55 |
| ihp-sg13g2 | 62 generated | 1.8e-5 | 1.8e-5 | 1.8e-5 | 0.014 | 0.014 |
| sky130A | 5 flow | 8.3e-6 | 8.3e-6 | 8.3e-6 | 7.37 | 7.37 |
| ihp-sg13g2 | 5 flow | 9.1e-6 | 9.1e-6 | 34.6 | 11.9 | 36.6 |

R3 is the `reduce` bench of `signoff run` of both net configurations on 2026-12-21, with the
libraries of run CHAR22. The generated nets load PARE's own nor2_2 A (3.321 fF rising, 3.375 fF
falling) and nand2_1 A (3.557 fF on both edges), and the flow nets the
shipped Liberty, whose IHP pins have capacitance ranges. The `*D_NET` therefore holds the falling
edge within 0.5% only where the pins match, and the rows that miss stand in `signoff/pending` with
these figures. The Tcl annotation matches PARE on every edge and analysis of both net sets.

### Refused nets and ports

A net that can't be reduced is refused by name with its reason (`refused: net resp_msg[6]: load
resp_msg[6] is a top-level port with no *L, and no port load (set_load) is given`), and every other
net is written. The last line counts the nets reduced and refused, and the exit status is 1 when any
net was refused. When every net is refused nothing is written, because a SPEF holds at least one
net. The builder's refusals, a load without capacitance, an instance driver without a `*D` cell and
a name that Tcl braces can't hold are refused this way. `pare elmore` reports its refused nets the
same way and ends with the count.

A net driven from a top-level input port is written, not refused. Its `*R_NET` has `*DRIVER` on the
port and `*CELL PORT`, and the Tcl annotation names the port as the driver pin. OpenSTA 3.1.0 reads
both with no warning.

### Nets from the flow

`tests/fixtures/flow` holds five nets of each kit, cut whole from the `6_final.spef` that
OpenROAD-flow-scripts extracted for gcd (a net driven from an input port, a net that loads an output
port, instances with escaped names, nets inside the hierarchy and IHP loads with capacitance
ranges). Every net that OpenRCX writes may carry coupling capacitors, which PARE refuses until
Release 3, so the tests and the `reduce` bench ground each coupling capacitor at its own net's node
in a copy (`benches/flow.py`). That is test code and not part of `pare`. The bench also writes a
Verilog netlist of the fixture's instances with one module per level of hierarchy, so that OpenSTA
links the same names.

The `reduce` bench holds PARE's figures on the flow nets to OpenSTA's `read_spef -reduce` with the
shipped Liberty and `set_load` of 5 fF on every output port, on both edges and both analyses, and
reads the Tcl annotation and the reduced SPEF back. Its figures from `python -m benches.reduce KIT`
on 2026-12-21 (run R1) are below, in percent of OpenSTA's value.

| Kit | Nets | c_near | r_pi | c_far | Elmore | Tcl read back | SPEF read back (rise, max) | Pins with a range |
|---|---|---|---|---|---|---|---|---|
| sky130A | 5 | 7.4e-6 | 5.1e-6 | 6.6e-6 | 9.9e-6 | 5.1e-6 | 6.7e-6 | 0 |
| ihp-sg13g2 | 5 | 9.1e-6 | 3.6e-6 | 7.1e-6 | 1.0e-5 | 4.4e-6 | 9.1e-6 | 10 |

The same comparison on the whole files that the fixtures were cut from (run R2, `flow_figures` of
`benches/reduce.py` given each whole file as its source, the same day) gave at most 1.9e-5% on every
figure over the 504 nets of sky130hd and the 430 of ihp-sg13g2, with no OpenSTA message.

### Speed

`python -m benches.speed KIT FILE.spef` grounds the coupling capacitors of a flow SPEF, then times
PARE's `read_spef` and `reduce_nets` of every net in process and OpenSTA's `read_spef -reduce` of
the same file after its Liberty and netlist are read, one thread each, best of the repeats. It is a
benchmark and no test is timed. The whole files are not committed. Each is the `6_final.spef` of
`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$FLOW_HOME/designs/KIT/gcd/config.mk`, the run that the
fixtures were cut from.

| File | Nets | PARE read | PARE reduce | OpenSTA | Ratio | Run |
|---|---|---|---|---|---|---|
| gcd on sky130hd, `6_final.spef` | 504 | 30.9 ms | 37.5 ms | 25.2 ms | 2.7 | S1 |
| gcd on ihp-sg13g2, `6_final.spef` | 430 | 23.5 ms | 43.3 ms | 18.6 ms | 3.6 | S1 |

S1 is `python -m benches.speed` with `--repeats 7`, pinned to one core of the project's host with
OMP_NUM_THREADS=1, on 2026-12-21. The reading alone takes longer than OpenSTA's read and reduction,
so the goal of no slower than OpenSTA is not met, and `signoff/pending` says so.

## Driver cells

`pare characterise --kit sky130A` (or `--kit ihp-sg13g2`) runs every arc of the kit's driver cells
and its smallest inverter in ngspice and writes two things from the same runs: the driver tables
that the stage model will use (`build/drivers/KIT.pickle`), and PARE's own Liberty of those cells
(`lib/pare_sky130hd_ss_n40C_1v28.lib` and `lib/pare_sg13g2_slow_1p08V_125C.lib`, generated and
committed).

| Kit | Corner | Cells |
|---|---|---|
| sky130A | ss_n40C_1v28 | sky130_fd_sc_hd__clkbuf_4, __nor2_2, __o21ai_1, __inv_1 |
| ihp-sg13g2 | slow_1p08V_125C | sg13g2_buf_8, sg13g2_nand2b_1, sg13g2_mux2_1, sg13g2_inv_1, sg13g2_nand2_1 |

ABC maps onto neither library without its inverter. The IHP library also holds sg13g2_nand2_1,
because with nand2b_1 as its only two-input gate ABC warned that it could not find a NAND2, NOR2,
AND2 or OR2 gate. The corner is the shipped Liberty
file with the lowest operating voltage, chosen by `pare/liberty.py`, which takes from the kit's
Liberty only the corner, units, thresholds, index grids and each cell's function, area and pins.

| Item | How it is made |
|---|---|
| model header, cell netlists, start-up lines | `pare/kits.py`, line for line as signoff writes `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and its `.spiceinit`, with `gmin=1e-16 abstol=1e-16`; the IHP lines load the PSP models with `osdi`, and a session without them fails on `sg13g2_lv_nmos_psp` |
| input edge | a straight ramp whose 20/80 time is the slew, one ngspice session per arc, slews and loads swept by `alter` |
| delay and slew tables | the kit's grid of each cell with the geometric middle of every interval added, 13 by 13 |
| driver tables | the crossings of 2%, 4% ... 98% of the swing, on the Liberty loads filled so that no two neighbours are more than 1.5 times apart, from 0.5 fF, at the Liberty slews and below them down to 1 ps, no two neighbours there more than 3.16 times apart, so that an ideal port ramp needs no default |
| time step | each transient's step limit follows its edge: the input ramp and the expected 2% to 98% output edge over 300 steps, and never more than that edge over 70 steps, which a slow input ramp would otherwise coarsen; the expected edge is the last run's, scaled by the ratio of the loads, and a run whose edge comes out shorter than half the expected one is run again |
| receiver capacitance | in two parts, per edge and slew, with 2 fF on the output: C1 is the charge into the pin from the start of its ramp to the delay threshold over that part of the swing, and C2 the charge from the delay threshold to 80% of the swing, both counted in the input's own progress, so on a falling input C2 runs from 50% down to 20% of the supply; the same run gives the receiver's own output crossings, and the Liberty carries both parts as `receiver_capacitance1_rise`, `_fall` and `receiver_capacitance2_rise`, `_fall` over input transition |
| receiver slews | the Liberty slews and, past them, slews no more than 1.41 times apart up to 10 ns on sky130A and 3.6 ns on ihp-sg13g2, at least 1.5 times the largest sink slew of the reference runs, run into the 2 fF receiver load alone |
| pin `capacitance` | charge into the pin over the full swing, per edge, until the cell settles in each arc state with 2 fF on its output, averaged over the Liberty slews and the pin's arc states, so it holds the Miller charge drawn after the output switches (1.717 fF at sky130_fd_sc_hd__inv_1 A against a C1 of 1.41 fF to 1.47 fF, run CHAR23) |
| leakage | operating point of every input state |
| internal energy | supply energy of each edge, less leakage and the load's C V^2 on a rising output |

Each cell's arc set is the kit's: every timing group of the shipped cell is written with its related
pin, timing sense, timing type, `when` and `sdf_cond`, and nothing else, so that OpenSTA links a
design with both libraries read and finds the same arcs in each. Each group holds the slowest, at
every table entry, of the side states that its `when` allows (all of the pin's states where it has
none). The side states that the kit does not split are still characterised and folded in this way,
and the driver tables keep every state for the stage model. The states are o21ai_1 B1 with (A1, A2)
at (1, 0), (0, 1) and (1, 1), mux2_1 A0 with A1 at 0 and 1, A1 with A0 at 0 and 1, and S with
(A0, A1) at (0, 1) and (1, 0). Only sg13g2_mux2_1 S is split by the kit (a group for each state with
its `when` and `sdf_cond`, and one of both), and sky130A's cells carry no `sdf_cond`. Internal energy
has a group for every state with its `when` and one without, holding at each entry the energy of the
state whose delay is largest there.
A cell or arc that signoff finds out of bounds is listed in
`lib/left_out.csv` and left out of the next library.

### Limits

Every input and output pin carries `max_transition`, and the header `default_max_transition`, equal
to the kit's own `default_max_transition` of the corner (5 ns on sky130A, 2.5074 ns on ihp-sg13g2),
which is a rule of the library and not a table. `max_capacitance` of each output is the largest load
at which every arc, edge and input slew of the written tables keeps PARE's own output slew within
that limit, linear between the table's loads. An output whose slew stays below the limit up to the
table's last load takes that load, and `pare characterise` says so. A table that is past the limit
at its first load is an error naming the cell, arc, edge and slew.

| Output | max_capacitance | Set by |
|---|---|---|
| sky130_fd_sc_hd__clkbuf_4 X | 257.9 fF | the last load of the table |
| sky130_fd_sc_hd__nor2_2 Y | 62.3 fF | B to Y (A=0), rise output, input slew 5 ns |
| sky130_fd_sc_hd__o21ai_1 Y | 30.67 fF | A2 to Y (A1=0 B1=1), rise output, input slew 5 ns |
| sky130_fd_sc_hd__inv_1 Y | 74.4 fF | A to Y, rise output, input slew 2.9789 ns |
| sg13g2_buf_8 X | 2400 fF | the last load of the table |
| sg13g2_nand2b_1 Y | 275 fF | B to Y (A_N=0), fall output, input slew 2.5074 ns |
| sg13g2_mux2_1 X | 300 fF | the last load of the table |
| sg13g2_inv_1 Y | 300 fF | the last load of the table |
| sg13g2_nand2_1 Y | 274.6 fF | A to Y (B=1), fall output, input slew 2.5074 ns |

The table is what `pare characterise` of both kits printed on 2026-12-21 when it wrote the
committed libraries (runs CHAR22 and CHAR23 below, which printed the same). The `drivers` bench of
each cells configuration runs one output again at its `max_capacitance`, at the arc, edge and input
slew that set it: nor2_2 gave
4.9999 ns against 5 ns and nand2b_1 2.5048 ns against 2.5074 ns (row `drivers_max_capacitance_slew`,
2% at most, in run SIGN22).
The same bench runs one receiver pin in a deck of its own through a batch ngspice, rising at the grid
slew nearest 1 ns, and holds C1 and C2 to ngspice's own integral of the pin current (row
`drivers_receiver_parts`, 2% at most). The pin is inv_1 A on both kits, where C2 is 1.50 times C1 on
sky130A and about twice C1 on ihp-sg13g2, so a swap of the two parts or a factor of two fails the row.

### Plain netlists against the kit's tables

Both libraries are characterised on the kit's plain transistor netlists, which carry no layout
parasitics, while the kit's tables were made from extracted cells. The `chain` bench of each cells
configuration times two chains of four cells with OpenSTA, once with PARE's library and once with
the kit's, at a 0.05 ns input slew into 10 fF and at 0.2 ns into 50 fF, both input edges. The
figures below are from `signoff run` of both cells configurations with the committed libraries (run
SIGN22).

| Kit | Chain | Path ratio, PARE over kit |
|---|---|---|
| sky130A | inv_1, nor2_2 A, o21ai_1 A1, clkbuf_4 | 0.694 to 0.849 |
| sky130A | clkbuf_4, o21ai_1 B1, nor2_2 B, inv_1 | 0.643 to 1.191 |
| ihp-sg13g2 | inv_1, nand2_1 A, mux2_1 A0, buf_8 | 0.962 to 1.014 |
| ihp-sg13g2 | buf_8, mux2_1 S, nand2b_1 B, inv_1 | 0.960 to 0.967 |

On sky130A every stage of these chains is faster than the kit's tables but sky130_fd_sc_hd__inv_1
rising, which is 1.15 to 1.57 times the kit's stage delay in these chains. signoff's reference check
of the same run puts the median error of the whole library at 19.79% (the bound for plain netlists
is 25%), with clkbuf_4 at -21.6%, nor2_2 at -16.4% and o21ai_1 at -16.8% (signed medians) and inv_1
furthest at 32.4% in magnitude, though its signed median is only -7.0% because its rising tables are
slow and its falling tables fast. The kit's inv_1 netlist pulls up through one pfet of W = 1.0 um,
the same strength as nor2_2's two series pairs of 1.0 um, while the kit's inv_1 table is about twice
as strong as its nor2_2. The `plain` bench of `signoff/pare_cells_sky130.toml` is the second
simulation of this, a one-cell ngspice run of the netlists that signoff simulates, rising from a
0.01 ns input into the last load of each kit table:

| Cell | Load | ngspice, plain netlist | Kit table | Ratio |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 119.79 fF | 8.028 ns | 4.977 ns | 1.613 |
| sky130_fd_sc_hd__nor2_2 | 62.57 fF | 5.021 ns | 4.973 ns | 1.010 |

On ihp-sg13g2 the library is within 5% of its kit on the same chains, and the median error is
1.57% (buf_8 4.52%, inv_1 4.57%, mux2_1 1.23%, nand2_1 3.42%, nand2b_1 1.15%).

`signoff/pare_cells_sky130.toml` and `signoff/pare_cells_ihp.toml` judge the libraries, and their
`kit`, `drivers`, `chain`, `plain` and `map` benches hold the simulation files to signoff's, three
table figures to decks of their own, chain timing to OpenSTA with no warning, and a design mapped
onto the library by Yosys and proved equal.

### Step limit and characterisation time

Every transient of the characterisation has a step limit that follows its own edge, as the item table
above gives, in place of a fixed share of the run's length. The `steps` bench of each cells
configuration runs a fixed list of arcs (sky130_fd_sc_hd__inv_1 A and o21ai_1 B1 with A1 = 1, A2 = 0;
sg13g2_buf_8 A and mux2_1 A0 with A1 = 0, S = 0) at four slews (1 ps and the Liberty grid's first,
middle and last) and four loads, once at the limit and once at a quarter of it, and holds every delay
and slew to 0.5% or 0.2 ps, whichever is larger (row `steps_quarter_limit`). It came to 0.342 of that
bound on sky130A and 0.328 on ihp-sg13g2 in run SIGN22, both at a slow input into a small load.

| Kit | Transients before | Time before | Transients after | Time after |
|---|---|---|---|---|
| sky130A | 4,144 | 317 s | 4,738 | 126 s |
| ihp-sg13g2 | 6,960 | 1,964 s | 8,376 | 719 s |

The driver tables gained the slews below the Liberty grid, so there are more transients, and each
takes fewer points. The times are of run TIME22.

### Runs of these figures

| Run | What was run |
|---|---|
| CHAR22 | `pare characterise --kit sky130A` and `--kit ihp-sg13g2` on 2026-12-21, two workers each, with the kit's arc sets and the step limit (152 s and 591 s, with other jobs on the host's other cores) |
| CHAR23 | the same two commands after the receivers in two parts, which wrote the committed libraries; every table of CHAR22 came out the same, and the libraries gained the receiver model |
| SIGN22 | `signoff run` of `signoff/pare_cells_sky130.toml` and `signoff/pare_cells_ihp.toml` on those libraries, SIGNOFF PASS on both |
| TIME22 | the characterisation of both kits by the code before the step limit and by the code after it, each pinned to two cores of an 8-core AMD EPYC host at the same time, with other jobs on the remaining cores |
| SIGN23 | `signoff run` of both cells configurations on the libraries of CHAR23 |
| STAGE23, PATH23, STA23 | `python -m benches.stage`, `benches.path` and `benches.sta` of both kits on 2026-12-21 with the libraries and driver tables of CHAR23 |
| STAGE24 | `python -m benches.stage` of both kits with the crossings of every load searched at once, the driver tables and reference runs of a clean-clone CI run of the same code, pinned to two cores with other jobs on the host |
| RECV24, DESIGN24 | `pare design` on both gcd fixtures with an empty receiver cache, and `python -m benches.design KIT` after it, 2026-12-21, each pinned to two cores with other jobs on the host |
| REAL25 | `python -m benches.design KIT` with the committed real-net lists, 2026-12-21, each pinned to two cores with other jobs on the host |

## Reference runs

`pare reference --kit KIT` runs every generated net of the kit in ngspice as the stage gate will judge
it: the transistor netlist of the driver cell (the netlist that signoff simulates, with the same
model header and start-up lines), its side inputs tied to their state, the full RC tree cut at the
deck writer's own 1 um from the case description, and at each sink the receiver cell with its other
inputs tied non-controlling and 2 fF on its output. One libngspice session per net sweeps both
output edges and the gate's four input slews with `alter`, and measures the 50% crossing (from the
input's) and the 20/80 slew at the driver pin, every sink and every receiver's output. A deck that
fails or a crossing that is missing is an error naming the net and the node. The runs are cached in
`build/references/`, keyed by the case files, the simulation files, the slews and the code that
writes and measures the decks, and `.ci/run` makes them once for the benches and faults that follow.

| Kit | Gate input slews (ns) |
|---|---|
| sky130A | 0.01, 0.1726, 3.989, 5 |
| ihp-sg13g2 | 0.0186, 0.2808, 2.143, 2.5074 |

The gate's slews are the fastest and slowest Liberty slews, the geometric middle of the table's
middle interval and the middle of its last interval, and a test holds the two inner ones off every
point of the tables' slew axes. The driver's input slew stays within the library's own
`max_transition`.

The runs use a 50 ps limit on the time step, and their decks tighten ngspice's step control
(`trtol=1 reltol=1e-5`). With the default control a 50 ps limit put a fast IHP edge (ihp_011, a 39 ps
slew) 3.4% off a 1 ps run, and with `reltol=1e-4` a sky130A pin edge (sky130_014, a 53 ps slew) was
still 1% off. The fit nets are run again at a 10 ps limit and every node compared.

| Figure | sky130A | ihp-sg13g2 |
|---|---|---|
| nets run, sessions | 62, 84 | 62, 84 |
| transients (50 ps and 10 ps) | 840 | 710 |
| largest difference, 50 ps against 10 ps | 0.182% (0.40 ps, sky130_011 pin) | 0.138% (0.33 ps, ihp_009 ld5:A0) |
| driver pin delay | 42.8 ps to 7.29 ns | 58.9 ps to 2.19 ns |
| sink delay | 42.9 ps to 7.29 ns | 59.7 ps to 2.22 ns |
| largest sink slew | 4.99 ns (sky130_053) | 1.895 ns (ihp_102) |
| receivers' slew axis, over 1.5 times that | 10 ns, 1.34 | 3.6 ns, 1.27 |
| one sink delay against `ngspice -b` on the same deck | 6.5e-5% | 1.7e-3% |

The figures are those of the `references` bench of both net configurations on 2026-12-21, on the
committed cases. Four workers made the sky130A runs in 121 s and the ihp-sg13g2 runs in 81 s of wall
time on this host.

## Stages

`pare/stage.py` times a stage of driver, net and receivers from PARE's own tables and the net's
RC tree, for one output edge and input slew.

1. Each receiver loads its sink in two parts, looked up at the sink's own slew: C1 (the charge into
   the pin up to the delay threshold) until the sink crosses its delay threshold, and C2 (the charge
   from there to 80% of the swing) after it. Two pi models and two sets of load models are taken, one
   with C1 at every sink and one with C2. The sink slews come from step 4, so the steps repeat until
   every receiver capacitance moves by less than 0.1%.
2. Ceff1 is the load at which the table's pin waveform puts as much charge into the pi model with C1
   up to the pin's 50% crossing as a lumped Ceff1 would take, found to 0.1%. Ceff2 is found the same
   way over 50% to 90% of the swing, into the pi model with C2.
3. The pin waveform is the table's at Ceff1 up to 50% and at Ceff2 above, shifted to join at 50%. The
   table is interpolated in load and input slew by crossing time at each stored level, so the waveform
   stays monotone. Below 2% the 2% to 4% slope runs back to the start, and above 98% an exponential
   takes its time constant from the 96% to 98% segment.
4. The pin waveform drives each load's two-pole model (the figure that the gate judges) and the full
   tree exactly. A piecewise-linear waveform is a sum of ramps, and the ramp response of a pole or of a
   mode of the tree's step response is closed-form. Each sink follows its response with C1 up to its
   delay threshold and its response with C2 above it, shifted so that the two meet there, as the pin
   waveform's two parts do.

A load or slew past a table's ends is an error naming the net (and the sink), never an
extrapolation. The driver tables reach 1.5 times the last Liberty load, because Ceff2 can pass the
net's whole capacitance when the far capacitance catches up between 50% and 90% (sky130_008 asked for
259.5 fF on 243.3 fF).

The `stage_sky130` and `stage_ihp` benches time every unseen and fit net at the gate's slews and both
output edges, against the reference runs. The gate is the worst sink-delay error over 5% or 2 ps,
whichever is larger, over every unseen net, sink, arc and edge. The exact response through the full
tree and the driver pin's own delay are printed beside it and not gated, because the pin delay comes
from Ceff1 alone. A short `stage` bench holds Ceff1 of an ideal 300 ps ramp through 1 kohm into a
10 kohm, 200 fF line (200 sections) to the charge that ngspice delivers to the pin up to its 50%
crossing, and the fault `ceff_total` fails that row.

| Figure | sky130A | ihp-sg13g2 |
|---|---|---|
| sink delays judged (unseen nets, four slews, both edges) | 1,464 | 1,536 |
| worst ratio to 5% or 2 ps, two-pole loads (the gate) | 0.173 (sky130_023 ld1:A1, -0.86%, -16.0 ps) | 0.775 (ihp_031 ld7:A, -3.88%, -7.6 ps) |
| worst ratio through the full tree | 0.173 | 0.785 |
| worst ratio at the driver pin (not gated) | 0.277 (-1.38%) | 1.445 (ihp_031, buf_8 rising, -7.23%) |
| worst ratio on the fit nets | 0.272 | 0.246 |
| widest sink slew error against ngspice (not gated) | +7.24% (sky130_025 ld1:B, falling) | -17.27% (ihp_056 ld6:A, rising) |
| furthest sink slew (not gated) | +110.2 ps (sky130_025 ld4:B, 2.88 ns) | -133.2 ps (ihp_058 ld4:A, 0.75 ns) |
| stage model per run of a net, mean and most (run STAGE24) | 0.445 s, 13.6 s (sky130_102) | 0.339 s, 10.2 s (ihp_102) |

The figures are those of `python -m benches.stage` on 2026-12-21 (run STAGE23) with the libraries
of run CHAR23 and the cases and reference runs of the same day, on two pinned cores of this host
while other jobs ran on its other cores (180 s and 212 s). The stage model's time doubled against
the stage with C1 alone, most of it in the two step responses of the large fit nets. Run STAGE24
searched the crossings of every load of a stage at once, on 64 points of each load's model before
the Illinois refinement, and gave the same gates (0.172903 and 0.775355) with the stage time of the
last row. The two-pole stage that `pare design` runs alone took 0.109 s per run against 0.232 s
before, over the 248 runs of the sky130A nets at two slews and both edges, with every crossing within
1e-16 s of the earlier search. Since STAGE24 the bench runs the full tree on the unseen nets alone, the
only ones whose figures through the tree it prints, so the stage time of the fit nets (sky130_102 and
ihp_102 hold 17,530 nodes) is that of the load models. Every net driven
by sg13g2_buf_8 comes out early, and the worst is at the fastest input slew, where the pin itself is
7.2% early. The sink slews are printed per arc and edge, and on ihp-sg13g2 they stay fast even with
C2 at about twice C1. On the hand load Ceff1 is 0.287 of the line against ngspice's 0.289 (0.52%).
With a 100 ps input in place of 300 ps the same line gives 0.214 against 0.175, because the pin
crosses 50% while the line is charged to a depth that the pi model, matched to three admittance
moments, can't hold. That figure is printed as `fast_ceff_pct` and not bounded.

## Paths

A path runs from the driver's input to a receiver's output. `pare/paths.py` takes its delay as the
stage model's sink delay plus the receiver's arc delay from PARE's own table of that arc into the
2 fF receiver load, read at an equivalent slew of the sink's waveform: the 20/80 slew of a ramp with
the waveform's slope between two of its crossings. The receiver's output edge follows its arc's
sense. The `path_sky130` and `path_ihp` benches judge it against the reference runs' receiver outputs
with a bound of 10%, over every unseen net, sink, arc, edge and gate slew.

At these corners a receiver's output moves late in its input's transition, so a ramp at the sink's
20/80 slew reaches the receiver's switching point too soon. Four candidates were run on the fit nets
of both kits, and the one with the least worst path ratio over both was taken, the slope between 50%
and 90% (run PATH23):

| Equivalent slew | Fit nets, sky130A | Fit nets, ihp-sg13g2 | Unseen nets, sky130A | Unseen nets, ihp-sg13g2 |
|---|---|---|---|---|
| 20% to 80% | 1.400 | 0.907 | 1.393 | 1.089 |
| 50% to 80% | 1.398 | 0.605 | 1.444 | 0.801 |
| 50% to 90% (chosen) | 1.122 | 0.734 | 1.185 | 0.716 |
| 60% to 90% | 1.229 | 0.933 | 1.342 | 0.903 |

The figures are the worst path ratio to 10% over every path of those nets. The unseen figures were
printed by the same runs and took no part in the choice.

On ihp-sg13g2 every receiver keeps within 10%. On sky130A the receivers' second part is larger than
the first on a rising input (inv_1 A draws 1.46 fF up to 50% and 2.18 fF from 50% to 80% at a
1.06 ns ramp) and smaller on a falling one (1.46 fF and 1.25 fF), and the stage's sink waveform with
them runs late into the receivers on rising inputs and early on falling ones. The bench runs the
three worst paths of each kit again with the receiver alone in ngspice, driven by the stage model's
own sink waveform, which parts the sink waveform's error from the equivalent slew's:

| Path | With the equivalent slew | With the sink's waveform | Reference |
|---|---|---|---|
| sky130_026 ld1:A into clkbuf_4, falling, 0.01 ns input | 936.3 ps | 973.3 ps | 1062.1 ps |
| sky130_046 ld2:B into nor2_2 B, rising, 0.01 ns input | 1865.4 ps | 1780.8 ps | 1673.2 ps |
| sky130_046 ld4:B into nor2_2 B, rising, 0.01 ns input | 1865.4 ps | 1780.9 ps | 1673.2 ps |
| ihp_043 ld3:A into inv_1, rising, 0.0186 ns input | 242.0 ps | 229.8 ps | 225.8 ps |
| ihp_043 ld6:A into inv_1, rising, 0.0186 ns input | 242.6 ps | 230.3 ps | 226.6 ps |
| ihp_049 ld7:A_N into nand2b_1 A_N, rising, 0.0186 ns input | 435.3 ps | 410.8 ps | 408.2 ps |

Receiver arcs and input edges that miss are left out of the gate and listed, each with its measured
error, in `lib/path_left_out.csv` and in `signoff/pending`. A row fails when one of them comes back
within the bound. A hand check holds one path of the eight-receiver 10 um net to the driver pin's
delay plus the receiver's table delay at the pin's own equivalent slew (0.19 ps apart on sky130A,
0.89 ps on ihp-sg13g2, the wire delays).

| Figure | sky130A | ihp-sg13g2 |
|---|---|---|
| paths of unseen nets, judged | 1,464, 884 | 1,536, 1,536 |
| receiver arcs and edges left out | 6 of 14 | 0 of 18 |
| worst ratio to 10%, judged (the gate) | 0.931 (sky130_026 ld5:B1 into o21ai_1 B1, +9.31%) | 0.716 (ihp_043 ld3:A into inv_1 A, +7.16%) |
| worst ratio over every unseen path | 1.185 (clkbuf_4 A falling, -11.85%) | 0.716 |
| worst ratio on the fit nets | 1.122 | 0.734 |

The figures are those of `python -m benches.path` on 2026-12-21 (run PATH23) with the libraries of
run CHAR23, the cases and left-out list as committed and the reference runs of the same day. Before
the receivers in two parts, 4 of 14 receiver arcs and edges were left out on sky130A and 9 of 18 on
ihp-sg13g2, and the gates stood at 0.986 and 0.988.

## OpenSTA and SDF

`pare/sdf.py` writes PARE's stage figures as SDF: an `IOPATH` of each driver arc (driver input to
driver pin, from the stage's pin waveform) and an `INTERCONNECT` from the driver pin to each load (the
rest of the sink delay, so that the two add up to PARE's sink figure). Each pair of values is keyed
by the transition at the arc's output or at the load, rise first, and each value fills all three
fields of its triple, because OpenSTA 3.1.0 reads a typ-only `(:v:)` with no warning and annotates
nothing. An `IOPATH` carries a `COND` only where the library that times the design has an `sdf_cond`
on the arc's timing group whose `when` holds at the side state, so the same file annotates with
PARE's library and with the kit's, whose arc sets are the same. Names are escaped within each level of
the hierarchy and the divider between levels is kept (`u_sub/u1/Y`). The timescale is 1 ps. SDF
carries no slews, so the slew at which PARE's path model reads each receiver (the equivalent slew of
the stage's waveform at that load pin, Paths below) is written beside it as OpenSTA Tcl
(`set_assigned_transition`, rise and fall), and OpenSTA reads each receiver's table there.

The `sta_sky130` and `sta_ihp` benches time the 40 unseen nets of each kit in OpenSTA with every form
that PARE writes and with both libraries, against the reference runs, and hold what OpenSTA makes of
PARE's files:

| Row | sky130A | ihp-sg13g2 |
|---|---|---|
| OpenSTA warnings and errors over every read of every written file (0) | 0 | 0 |
| `IOPATH` and `INTERCONNECT` arcs written and not counted by `report_annotated_delay` (0) | 0 of 40 and 183 | 0 of 40 and 192 |
| OpenSTA messages reading PARE's SDF with the kit's Liberty, and with PARE's (0) | 0 and 0 | 0 and 0 |
| arcs of that SDF not annotated, with the kit's Liberty and with PARE's (0) | 0 and 0 | 0 and 0 |
| `report_dcalc` of an inverting driver against the written values, both edges (0.01%) | 6.3e-5% | 4.2e-5% |
| one `INTERCONNECT` read in the file's timescale against its stage figure (1%) | 0.017% | 5.0e-5% |

The figures are those of `python -m benches.sta` on 2026-12-21 (run STA23). The tables of OpenSTA's errors
against ngspice, by library and form, with histograms, are in the note OpenSTA beside ngspice under
`doc/`. With PARE's Liberty the median path error is about 2.5% on sky130A and 2% on ihp-sg13g2
from the Tcl annotation, the `*D_NET` or the detailed net, and with the kit's Liberty about 22% on
sky130A, whose tables were made from extracted cells. OpenSTA 3.1.0 loads each driver with the pin
`capacitance` and takes no `receiver_capacitance` group into its delay, so with PARE's sky130A
Liberty a driver's own stage into real receivers reads up to 17.1% late on the detailed SPEF (run
STA23), and a timed path that ends on such a net can miss 10%.

## Real designs

`pare design` takes a design as the flow leaves it: its final SPEF, its final Verilog netlist, PARE's
Liberty of the kit and the kit's own Liberty of the same corner, whose other cells give pin
directions and functions. For every `*D_NET` it prints one line: tree nodes, sinks, the driver
(instance pin and cell, or input port), the coupling capacitance folded, the pi model of the wire,
and for a staged net the driver pin delay and the worst sink delay with its sink on both output
edges. A closing line counts the staged nets against all, with the nets left out by reason.

```
pare design tests/fixtures/flow/gcd_sky130hd/6_final.spef tests/fixtures/flow/gcd_sky130hd/6_final.v \
    --liberty lib/pare_sky130hd_ss_n40C_1v28.lib \
    --kit-liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib \
    --coupling-factor 1 --port-slew 0.1 --port-load 5 \
    --sdc tests/fixtures/flow/gcd_sky130hd/6_final.sdc --sdf build/gcd.sdf
```

Its output on gcd of sky130hd (run RECV24, whose receivers were measured afresh), cut short:

```
net                          nodes sinks driver                                   coupling_fF c_near_fF  r_pi_ohm  c_far_fF  edge   pin_ps worst_ps worst sink
_044_                            6     1 _129_/Y (sky130_fd_sc_hd__o21ai_1)             4.125     3.782        49     7.907  rise  2110.43  2110.88 dpath.a_reg.out[0]$_DFFE_PP_/D  fall   836.93   837.37 dpath.a_reg.out[0]$_DFFE_PP_/D
_119_/_045_                      9     5 _119_/_174_/Y (sky130_fd_sc_hd__nor2_2)        1.926    0.5191     39.28     3.372  rise  1178.23  1178.70 _119_/_182_/A  fall   869.71   870.16 _119_/_182_/A
req_msg[9]                       2     1 port req_msg[9]                               0.3125     0.471     20.97    0.7836  rise     0.00     0.04 input34/A  fall     0.00     0.04 input34/A
...
net_1                          119    22 _119__1/HI (sky130_fd_sc_hd__conb_1)           17.87      2.57     92.68      38.5  not staged: tie cell (sky130_fd_sc_hd__conb_1 has no input pin)
_119_/_048_                      8     4 _119_/_177_/X (sky130_fd_sc_hd__xnor3_2)       3.303    0.4403     38.22     5.641  not staged: driver cell not characterised (sky130_fd_sc_hd__xnor3_2)
...
55 of 504 nets staged; not staged: driver cell not characterised 447, tie cell 2
coupling factor 1
OpenSTA: 0 warnings; characterised instances linked: 19 to pare_sky130hd_ss_n40C_1v28
receivers measured: 11 cell kinds
seconds: read 1.17, opensta 0.76, receivers 100.67, stages 3.60
SDF build/gcd.sdf: 55 IOPATH and 60 INTERCONNECT, sink slews in build/gcd.tcl
```

| Option | Meaning |
|---|---|
| `--coupling-factor K` | every coupling capacitor is folded to ground at its own node on both nets, times K (0 to 2, 1 for a quiet neighbour); without it a net with coupling is refused by name |
| `--slew S` | S ns at every driver input, in place of OpenSTA's slews |
| `--port-slew S` | the ideal ramp of S ns that drives every net from an input port, also OpenSTA's `set_input_transition` |
| `--port-load C` | C fF at every output port, also OpenSTA's `set_load` |
| `--sdc FILE` | the flow's constraints, read by OpenSTA after the parasitics |
| `--sdf FILE` | the stage figures as SDF, with the sink slews beside it in `FILE.tcl` |
| `--net NAME` | that net alone |
| `--tables FILE` | driver tables, by default `build/drivers/KIT.pickle` of `pare characterise` |

### Netlist and join

`pare/netlist.py` reads OpenROAD's structural Verilog with its hierarchy (gcd holds the adder that
`SWAP_ARITH_OPERATORS` puts in, joined through concatenations, bit-selects and escaped ports),
flattens every module instance with the SPEF's divider, expands vectors, and writes every name in the
SPEF's own form, so that an escaped Verilog identifier (`\dpath.a_reg.out[15]$_DFFE_PP_ `) and the
SPEF's backslash escapes (`dpath\.a_reg\.out\[15\]\$_DFFE_PP_`) compare equal. An instance is a cell
only where a Liberty holds it. Each net's `*CONN` must hold exactly the netlist's pins of that net,
with the same cells and directions. A net whose pins differ is left out by name with the first
difference, and every other net goes on. The tests join every pin of both fixtures and hold the
connectivity of every net to OpenSTA's linked design.

| Fixture | Nets | Leaf instances | Cells | Nets joined |
|---|---|---|---|---|
| gcd on sky130hd | 504 | 471 | 67 | 504 |
| gcd on ihp-sg13g2 | 430 | 399 | 24 | 430 |

### Drivers, slews and receivers

A net is staged where its driver is an input port or a cell of PARE's library. Each input pin of the
driver is staged at every side state that drives nets, on both output edges, and the slowest state of
each pin and edge (by its worst sink delay) is the one printed and written. The input slew of each pin
is OpenSTA's: PARE writes the design's parasitics with the coupling folded, and one OpenSTA session
reads PARE's Liberty first and the kit's after it, links the netlist, reads the parasitics and the
SDC, and gives the max slew of every driver input on both edges and the library of every instance of
a characterised cell. An input port drives its net as an ideal ramp of `--port-slew`.

Every load pin needs its receiver in two parts. A cell of PARE's library brings its own C1 and C2. Any
other cell kind that loads a staged net is measured on first use by `pare/receivers.py`: one ngspice
session a cell kind, every input pin on both edges over the receiver slews of the characterised cells,
the other inputs at the first state, counting in binary in the Liberty's pin order, that lets the pin
switch an output. A flip-flop's data pin is measured with its clock low, so that its master latch is
open, and its clock pin with the data at 0. The charges are cached under
`build/receivers/KIT/CORNER/`, one file a cell kind, keyed by a hash of the cell's netlist, the model
header and the slews. The Liberty written for users holds only the characterised driver cells.

### SDF

`--sdf` writes an `IOPATH` for each input pin of a staged driver (one for each `sdf_cond` that the
timing library has among its states, at the slowest of them) and an `INTERCONNECT` to each load of a
staged net, the largest over the driver's pins. A bit of a bus port keeps its subscript unescaped
(`req_msg[9]`), as OpenSTA finds the port only that way. The sink slews at which PARE's path model
reads each receiver are written beside it as OpenSTA Tcl. Cells and nets that PARE does not stage get
no entry, so OpenSTA times them from the Liberty and the parasitics.

### Figures on the fixtures

The `design_sky130` and `design_ihp` benches run `pare design` on the gcd fixture of each kit
(coupling factor 1, 100 ps ports, 5 fF output ports, the flow's SDC) and read its SDF back.

| Figure | gcd on sky130hd | gcd on ihp-sg13g2 |
|---|---|---|
| nets | 504 | 430 |
| staged (cell drivers and input ports) | 55 | 136 |
| left out, driver cell not characterised | 447 | 256 |
| left out, tie cell | 2 | 37 |
| refused | 0 | 1 (`_165_/_025_`, OpenSTA's 0.41 ps at an inv_1 input, below the table's 1 ps) |
| characterised instances linked to PARE's library | 19 of 19 | 106 of 106 |
| OpenSTA warnings over the session of `pare design` (0) | 0 | 0 |
| `IOPATH` written, and not annotated on reading back (0) | 55, 0 | 283, 0 |
| `INTERCONNECT` written, and not annotated (0) | 60, 0 | 189, 0 |
| OpenSTA warnings reading the SDF and its slews back (0) | 0 | 0 |
| receiver cell kinds measured, transients and time (run RECV24) | 11, 1,573, 101 s | 9, 1,201, 86 s |
| `pare design` with its receivers cached | 7.36 s | 18.3 s |
| OpenSTA timing the same design | 0.97 s | 0.39 s |
| ratio | 7.6 | 46.9 |
| one real net against ngspice, pin and worst sink delay, worst of both edges (10%) | 0.37% (`_119_/_045_`, nor2_2, 5 sinks) | 2.47% (`clknet_0_clk`, buf_8, 8 sinks) |
| that net's stage per run, and its ngspice session per run | 0.059 s, 0.35 s | 0.149 s, 0.44 s |

The figures are those of `python -m benches.design` on 2026-12-21 (run DESIGN24), pinned to two
cores of the host each with other jobs on its other cores, with the driver tables of the committed
libraries. RECV24 is the first `pare design` of each fixture with an empty receiver cache, on two
workers pinned the same way. The ratio on ihp-sg13g2 is past 10, and `signoff/pending` says so.
Nearly all of its time is the stages (18.5 s in the last of the three runs), because every state of
every input pin is staged on both edges, and sg13g2_mux2_1 alone has five states that drive nets.

Nets driven by a cell that PARE has not characterised are most of both designs, and step 7d adds the
central cells. The speed ratio times `pare design` with its receivers cached, from reading the three
files to the last stage, against OpenSTA reading both libraries, the netlist, the same SPEF and the
SDC and reporting the worst path, one thread each, best of three in run DESIGN24 (CI runs each once,
with `--repeats 3` for a run of the bench outside CI). The staged nets' pin and sink
delays are held to ngspice on one real net of each fixture (the staged net of a cell driver with the
most sinks), played from its own SPEF elements with every receiver cell, on both edges at OpenSTA's
slews. With PARE's Liberty OpenSTA puts the same nor2_2 arc 18% to 22% later than PARE and ngspice,
because it loads the net with the kit's pin capacitances of the other cells, which come from the
extracted cells, while PARE and ngspice use the transistor netlists.

### Real nets against ngspice

`pare design --spice LIST` plays the listed nets in ngspice after staging them, as the reference runs
play the generated nets. `pare/netdeck.py` writes each deck from the SPEF net's own `*RES` and `*CAP`
elements, not from PARE's tree, and folds the coupling at the same factor by code of its own. The
deck holds the driver's transistor netlist with its side inputs on the rails of the arc's state, the
whole RC net, and every load's cell held in the receiver's state with each of its outputs loaded by
the `*D_NET` total of the net it drives (an output on no net is left unloaded). An input port is an
ideal ramp, and an output port takes `--port-load`. One session serves each net and driver arc, both
edges at the gate's four slews swept with `alter`, and PARE's stage of the same arc, edge and slew is
held to it at every sink, to 5% or 2 ps, whichever is larger.

`--choose-spice LIST --spice-count N` writes the staged nets of a cell driver with the most wire
capacitance (the `*D_NET` total), by name among equals, with the command in the file's first lines.
The committed lists are `tests/cases/design/real_nets_sky130A.txt` (all 19 such nets of gcd on
sky130hd) and `tests/cases/design/real_nets_ihp-sg13g2.txt` (the first 20 of the 100 on ihp-sg13g2).
All 60 that the rule allows took 406 s of ngspice on two cores of this host, more than CI has left in
its hour, so the list stops at 20.

The `design_sky130` and `design_ihp` benches play their lists in the first run of `pare design` and
hold the worst sink-delay ratio to 1.0 over every net, sink, driver arc, edge and gate slew, as
`stage_sky130_real_worst_ratio` and `stage_ihp_real_worst_ratio`. A driver arc and edge whose real
nets miss is left out of the gate by `lib/real_left_out.csv` with its measured error, and none is.
Each failed session is named and fails its row. The sink slews are printed per arc and edge, and so
is the path into each receiver that PARE has characterised (driver input to receiver output, the
receiver's table read at the sink's equivalent slew into the whole of its own net). One real net's
worst sink is run again as a plain `ngspice -b` batch of the same deck with `.meas`, and
`tests/test_design.py` holds a flow net folded at factor 1 to its `*D_NET` total, the ground and
coupling sums of its `*CAP`.

| Figure | gcd on sky130hd | gcd on ihp-sg13g2 |
|---|---|---|
| nets played, sessions (net and driver arc) | 19, 72 | 20, 43 |
| sink delays judged (every sink, arc, edge and gate slew) | 672 | 784 |
| worst ratio to 5% or 2 ps (the gate, 1.0) | 0.155 (`_047_`, o21ai_1 B1, falling output, 3.99 ns input, -0.78%) | 0.282 (`clknet_0_clk`, buf_8, rising output, 18.6 ps input, -1.41%) |
| misses, arcs left out, failed sessions | 0, 0, 0 | 0, 0, 0 |
| widest sink slew error (printed) | +5.09% | -14.11% (buf_8 on the clock tree) |
| paths into characterised receivers, widest error (printed, 10%) | none of the sinks is characterised | 240, -3.78% |
| paths not timed (a receiver's output net below its table) | 0 | 104 (the clock tree's load inverters, whose outputs drive no net) |
| one sink in `ngspice -b` of the same deck against PARE's session (1%) | 0.00013% | 0.0016% |
| first run of `pare design` with the list, receivers cached, on two cores (the budget line of the real nets in CI) | 106 s | 113 s |

The figures are those of `python -m benches.design` from the branch of this step on 2026-12-21 (run
REAL25), each pinned to two cores with other jobs on the host, and the receivers cached. A run of all
60 ihp-sg13g2 nets that the rule allows (164 sessions, 406 s of ngspice) gave a worst ratio of 0.355
over the sessions that ran, while five sessions of the clock tree's leaf nets failed on the load cells'
unconnected outputs, which the deck writer has left unloaded since.

## Layout

```
pare/         the package
benches/      signoff bench commands, run from the repository and never installed
signoff/      configurations, locked limits and pending
tests/        pytest, cases/ (ours), fixtures/ (from elsewhere), faults/ (patches)
sta/          Verilog wrappers and Tcl templates for OpenSTA
lib/          PARE's Liberty of the driver cells, and the lists of what was left out
doc/          design review, probes, and the OpenSTA note with its histograms
```
