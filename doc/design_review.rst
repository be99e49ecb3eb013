Design review
=============

The findings below are those of the design review of the PARE architecture, each with its failing
case. This table keeps each one with its fix and with the test or run that now covers it. A row stays
open until a test or a signoff row covers it, and an open row names the step of the order of work that
will close it. The figures in the first two columns are the review's own, from runs made outside the
project. The project repeats a figure only where the last column names a test or a row.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Row
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The plan called the near capacitor C1, while SPEF's ``*C2_R1_C1``, ``sta::set_pi_model drvr c2
       rpi c1`` and ``find_pi_elmore`` put C2 at the driver. A line reduced to C/6 near and 5C/6 far
       reached OpenSTA swapped, with no warning.
     - serious
     - Internal names ``c_near``, ``r_pi``, ``c_far``, mapped to C2 and C1 only in the writers. OpenSTA
       reads back every written file on a net whose capacitances differ by more than 2.
     - Closed. ``pare/reduce.py`` keeps ``c_near``, ``r_pi`` and ``c_far``, and only the writers in
       ``pare/spef.py`` and ``pare/sta.py`` name C2 and C1. ``tests/test_reduce.py`` holds the uniform
       line to its closed form (C/6, 12R/25, 5C/6 in the limit), the ``reduce`` rows of both net
       configurations read every written file back on the 62 nets of each kit, whose pi capacitances
       differ by 2.1 to 167 times on sky130A and 2.78 to 258 times on ihp-sg13g2 (as the bench prints
       them), and the fault ``pi_swapped`` fails ``reduce_opensta_c_near`` in both. OpenSTA 3.1.0 keeps
       an ``*R_NET`` on the rising edge only, so the Tcl annotation, which covers both edges, is written
       beside every reduced SPEF (row S2).
   * - R2
     - ``read_spef -reduce`` adds the shipped Liberty pin capacitance at each load, which moved the far
       capacitance of a 1 mm net by 7.4%.
     - serious
     - OpenSTA's reduction is read with ``-pin_cap_included`` and compared near with near.
     - Closed. The ``reduce`` bench writes the detailed SPEF with the receiver pins in it, reads it
       with ``read_spef -reduce -pin_cap_included`` and holds the pi model and every Elmore delay to
       PARE's within 0.5% (rows ``reduce_opensta_*``). ``reduce_total_load`` holds OpenSTA's load at
       each driver to PARE's wire plus pins.
   * - R3
     - With the dropped-branch fault the downstream sum gives T2 = 7 and T3 = 12 against 10 and 15. A
       product check that raises on the disagreement makes the bench crash (no catch), and a bench that
       prints only the matrix form never shows the fault.
     - serious
     - The ``tree`` bench prints each form as its own figure, each against ngspice's first moment.
       The agreement of the two forms is a pytest test, and no product code raises on it.
     - Closed. ``tests/test_elmore.py`` (agreement within the derived rounding bound on 2,000-node
       trees), ``tree`` rows ``*_elmore_ds_moment`` and ``*_elmore_mx_moment``, and the fault
       ``drop_largest_branch`` in ``signoff/pare_sky130.toml``.
   * - R4
     - The one-section fault could not change a judged value, because the one cutter also wrote the
       reference decks.
     - serious
     - ``pare/wires.py`` is the only cutter, the ``line`` bench holds a 5 mm wire to RC/2 and 0.3787
       RC, and the decks cut wires at their own 1 um pitch.
     - Closed. ``pare/wires.py`` is the only cutter of PARE and ``pare/playback.py`` cuts the decks at
       1 um on its own. The ``line`` rows ``line_cutter_elmore`` and ``line_cutter_delay`` hold the
       5 mm met2 wire to RC (N + 1) / (2N), with N taken from the pitch by the bench, and to 0.3787 RC.
       The fault ``one_section_wire`` regenerates the cases and fails ``line_cutter_elmore``.
   * - R5
     - A 1e-21 F floor at an uncharged via node raised the condition number of A from 1.7e4 to 2.9e10,
       and the sampled response of a correct tree fell by 7.7e-11, failing the monotone proof.
     - serious
     - Uncharged nodes are removed exactly by star-mesh elimination (series merge and Kron reduction)
       before the eigen-decomposition and recovered from their neighbours. The monotone tolerance is
       eps times cond(A) times the node count.
     - Closed. ``tests/test_step.py`` (via tree with three bare nodes, Kirchhoff's law at each, random
       trees with 30% bare nodes, the floor's condition number), the ``tree`` rows
       ``via_junction_monotone`` and ``via_junction_delay_ngspice``, and on every generated net the
       ``proofs`` rows and ``tests/test_cases.py``. Via stacks leave bare nodes in every generated net.
   * - R6
     - ``expm_multiply`` took 55.6 s for one time point of a 5,000-node line, and dense ``eigh`` more
       than 5 s at 3,000 nodes.
     - serious
     - Dense path up to 2,000 nodes, and the Krylov projection of ``G^-1 C`` above. The matrix Elmore
       uses elimination in tree order.
     - Closed. Above 2,000 nodes ``pare/step.py`` projects the tree onto a rational Krylov space built
       with the tree-order solver at shifts spread over the spectrum (``pare/krylov.py``).
       ``tests/test_step.py`` holds it to the dense path at 2,000 nodes within 1e-6 and runs 5,000 and
       20,000-node trees. A projection of ``G^-1 C`` alone at s = 0, as the plan had it, matched the
       delays but rang around 0 V at early times and failed the monotone proof on all four large
       generated nets (worst fall 1.9e-5 against 3.2e-8 on ``sky130_101``, from ``benches.proofs``
       run on that projection before it was replaced). The generated nets of about 3,000 and 19,000
       nodes pass the ``proofs`` rows.
   * - R7
     - The two-pole fit is singular at node 2 of the reference ladder (m2 = m1^2), a load at the pin has
       a pole at -1/0, and near loads behind strong drivers kept stable poles far off.
     - serious
     - Singular test before solving, single-pole fall-back, zero delay at the pin, judged at the kit
       drivers' resistances.
     - Closed. ``tests/test_reduce.py`` has ladder node 2 falling back to 5 ln 2 = 3.466, nodes 1 and
       3 keeping two poles, and a load at the pin. The ``two_pole`` rows play every load of the 124
       generated nets back in ngspice behind 1 kohm and 10 kohm against 5% or 2 ps, and list every
       miss by net and load.
   * - R8
     - Receiver capacitance as charge over the full swing (3.35 fF at nor2_2 pin A) against 2.9 fF up
       to 50% put a 10 um net with eight receivers 6.5% to 11.3% off.
     - serious
     - Charge up to the delay threshold over the threshold voltage, per edge and slew. An eight-receiver
       short net is an ``unseen`` case.
     - Closed. ``pare/drivers.py`` measures the receiver capacitance of every input pin per edge and
       slew as the charge up to the delay threshold over the threshold voltage, and the ``drivers``
       bench of both cells configurations holds one of them to the delay of a 10 kohm resistor
       charging the pin. ``pare/stage.py`` places each receiver's capacitance at its sink, at the
       sink's own slew. The eight-receiver 10 um nets ``sky130_060`` and ``ihp_060`` are unseen nets
       of the ``stage_sky130`` and ``stage_ihp`` gates.
   * - R9
     - The kit median of clkbuf_4 was 21.2% over 196 points, near the 25% bound.
     - minor (risk)
     - All six cells are measured in the driver-table step, and a cell that misses is left out and
       listed.
     - Closed. signoff's reference check judges each written library against the kit's tables of the
       corner (``signoff/pare_cells_sky130.toml`` and ``signoff/pare_cells_ihp.toml``), and no cell was
       left out. The medians are in the closing notes of the runs that made them.
   * - R10
     - Budget figures were off (model load time, arc-edge count, reference run length, one million
       nodes in plain Python).
     - minor
     - Budget table corrected, stage faults reuse the tables, moments vectorised by tree level.
     - Closed. Elmore and three moments of a one-million-node tree take 0.31 s (random) and 0.60 s
       (chain) by pointer doubling in ``pare/moments.py``, timed by ``benches.million`` (figures in
       the README, each on its own row). ``.ci/run`` prints the time of each step. Its run of
       2026-12-21 on the commit that added the paths, on two pinned cores of a shared 8-core host,
       took 2,364 s in all: 243 s and 1,127 s to characterise sky130A and ihp-sg13g2, 224 s and 178 s
       for their reference runs, and 265 s and 198 s for the two net configurations. The IHP
       characterisation is the largest part.

Findings of the review of the written Liberty
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Row
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - A library of clkbuf_4, nor2_2 and o21ai_1 has no inverter, and ``abc -liberty`` stopped with
       "ABC failed with status B".
     - serious
     - Each library also holds the kit's smallest inverter, characterised and judged like the others.
     - Closed. Both libraries hold the kit's inv_1, and the ``map`` rows of both cells configurations
       hold the ``sat -prove`` miter, 0 ABC warnings and 0 OpenSTA messages. Without the inverter the
       ``map`` bench exits with ABC's failure. With nand2b_1 as its only two-input gate the IHP library
       drew one ABC warning (no NAND2, NOR2, AND2 or OR2 gate), so sg13g2_nand2_1 was added and is
       judged like the others.
   * - R12
     - Leakage at ss_n40C_1v28 is set by ngspice's gmin (4.70 pW at 1e-12 against 0.070 pW shipped) and
       lies below the default abstol.
     - serious
     - gmin and abstol set explicitly and equally in PARE's sessions and in ``[spice] options``.
     - Closed. The model header carries ``gmin=1e-16 abstol=1e-16``, which the ``kit_header`` rows hold
       equal to signoff's header. ``tests/test_characterise.py`` divides gmin by 10 and finds every
       leakage state of the cells of both kits within 5% (1.9% at worst on sky130A, 2e-6% on
       ihp-sg13g2, whose leakage at 125 C is about a thousand times larger). The same code run at gmin 1e-15
       moved clkbuf_4 by 10.1%, so 1e-15 was not kept.
   * - R13
     - A left-out arc listed under the configuration's ``present`` key matches nothing, and a fresh
       characterisation writes the arc again.
     - minor
     - A committed ``lib/left_out.csv``, read by ``pare characterise``.
     - Built. ``pare characterise`` reads the list, and ``tests/test_characterise.py`` refuses a garbled
       one. No cell or arc misses today, so the list holds its header alone.
   * - R14
     - The budget counted about 3,000 transients, and the full sky130 models took 3.7 s to load.
     - minor
     - Budget recounted, one session per arc, the sign-off time measured.
     - Built. One ngspice session serves each arc, loads and slews swept by ``alter``. The counts and
       times are in the closing note of each run, and ``.ci/run`` prints them.
   * - R15
     - The locked ``no_liberty`` reason said that PARE writes no cell Liberty.
     - minor
     - The lock's reason was reworded.
     - Closed. The lock was copied again.

Cases from the second review
----------------------------

Three further cases were raised by reading the plan, with nothing simulated. The two that concern
OpenSTA were run as probes (``doc/probes/opensta_pi``, run with ``run.sh`` on this machine with OpenSTA
3.1.0 and the sky130A ss_n40C_1v28 Liberty). All three concern parts that are not built yet, so each
rule is written into its row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Row
     - Case
     - What the probe showed
     - Where it stands
   * - S1
     - A pi model written from a SPEF of wire alone reaches OpenSTA without the receivers' pin
       capacitance, and no row would see it (10 um net, eight nor2_2 receivers).
     - Held, in a different form. OpenSTA takes a supplied pi model as wire plus pins and adds nothing.
       When the pi total (2.0 fF) is below the receivers' Liberty pin capacitance (27.8 fF falling,
       30.0 fF rising) it drops the pi model and times the driver at the pins alone, so the wire
       vanishes from the load and the wire arcs have zero delay. With the pins included (30.9 fF) the
       pi model is used on both edges from the Tcl annotation.
     - Built. ``pare reduce`` adds each load's pin capacitance once (``*L``, the Liberty of its cell, or
       none with ``--pin-cap-included``) and refuses a load with none. The row ``reduce_total_load``
       holds OpenSTA's load at each driver to PARE's wire plus pins.
   * - S2
     - A reduced SPEF gives wrong falling delays in OpenSTA, and the read-back checks only the rising
       edge (1 mm net of about 200 fF, one receiver).
     - Held, and wider. ``read_spef`` keeps the ``*R_NET`` pi model under rise and max only. The falling
       driver arc took 0.163 ns at 3.5 fF against 1.006 ns at 199.5 fF from the detailed net, and the
       min analysis saw pin capacitance on both edges. The Tcl annotation (``sta::set_pi_model`` and
       ``sta::set_elmore`` without ``-min`` or ``-max``) set all four and matched the detailed net within
       0.1%.
     - Built, and open where the Liberty's pins differ between the edges. ``pare reduce`` always writes
       the Tcl file beside the SPEF, and each SPEF's header comment says OpenSTA needs it. ``--dnet``
       writes the pi model as a ``*D_NET`` that OpenSTA reduces itself on both edges, and the ``reduce``
       rows ``reduce_readback_dnet`` and ``reduce_flow_readback_dnet`` hold that reduction to the written
       model on both edges and both analyses. The network holds the pins of rise and max, so
       ``reduce_readback_dnet_fall`` stands in ``signoff/pending`` at 1.55% on sky130A (run R3 of the
       README), and the flow rows at 7.37% falling on sky130A and 11.9% falling and 36.6% at min on
       ihp-sg13g2. ``tests/test_sta.py`` reads every written file back in OpenSTA with no warning.
   * - S3
     - The sink and path gates name no input slew, so a bench at one easy characterised slew meets
       them while an interpolated or the slowest slew is never compared with ngspice.
     - No probe, because no driver table existed then.
     - Built for the stage gate. The reference runs and the ``stage_sky130`` and ``stage_ihp`` benches
       run at four fixed slews per kit (the fastest and slowest Liberty slews, a middle of the table's
       middle interval and one inside its last interval), and ``tests/test_reference.py`` holds the two
       inner ones off every table grid. The path gate (step 6) stands in ``pare:unbuilt:path_sky130``.

Findings of the review of stages, paths and SDF
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Row
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - Sink slews ran past the largest characterised slew (7.53 ns behind nor2_2 into 1.1 mm of met2,
       against 5 ns), so a receiver could not be looked up.
     - serious
     - The receivers' slew axis reaches past the Liberty grid, to at least 1.5 times the largest sink
       slew the cases produce, and a slew past the top is an error naming the net, sink and slew.
     - Closed. Every net now takes a driver whose own ``max_capacitance`` holds it, so the largest sink
       slew of the reference runs is 4.99 ns on sky130A and 1.90 ns on ihp-sg13g2, and the receivers'
       axis reaches 10 ns and 3.6 ns (row ``references_slew_headroom``, 1.34 and 1.27).
       ``tests/test_drivers.py`` looks a receiver up just past the top and finds the net, sink and slew
       named.
   * - R17
     - OpenSTA reads an SDF triple ``(:v:)`` with no warning and annotates nothing.
     - serious
     - All three fields written, and a read-back row counts the annotated arcs.
     - Closed. ``pare/sdf.py`` writes every value in all three fields. The ``sta_sky130_annotated``
       and ``sta_ihp_annotated`` rows count the arcs that ``report_annotated_delay`` finds annotated
       against those written, and ``tests/test_sdf.py``
       (``test_a_typ_only_triple_annotates_nothing_and_fails_the_row``) reads the same file with
       ``(:v:)`` triples, finds nothing annotated and no warning, so the row's count fails.
   * - R18
     - The ``ceff_total`` fault barely moves the gated sink delays, because the kit drivers' resistance
       is far above the wires'.
     - serious
     - A ``stage`` row holds Ceff1 of a strongly shielded hand load to ngspice's charge.
     - Closed. ``benches/ceff.py`` drives a 10 kohm, 200 fF line through 1 kohm with a 300 ps ramp;
       Ceff1 is 0.287 of the line against ngspice's 0.289 (row ``stage_hand_ceff``, 0.52%), and the
       fault ``ceff_total`` fails that row in both net configurations.
   * - R19
     - Drawing each net's arc from its own seed leaves some arcs with fewer than four unseen nets.
     - minor
     - Arcs are assigned in turn among those whose ``max_capacitance`` holds the net.
     - Closed. ``pare/cases.py`` gives each net the eligible arc with the fewest nets so far, and
       ``tests/test_cases.py`` holds every arc to at least four unseen nets and every net within its
       driver's ``max_capacitance``.
   * - R20
     - Gate slews at the middles of the shipped intervals are table points, and the last interval is
       never judged.
     - minor
     - The fastest and slowest slews, a middle of two neighbouring table slews and a slew inside the last
       interval.
     - Closed. ``pare/reference.py`` (``gate_slews``) and ``tests/test_reference.py``.
   * - R21
     - The budget left out the fit nets, and a 200 ps step cost 1.8% against 10 ps.
     - minor
     - A 50 ps step limit checked against 10 ps on the fit nets.
     - Closed, with a change. With ngspice's default step control a 50 ps limit put a fast edge 3.4%
       off a 1 ps run (ihp_011), so the reference decks set ``trtol=1 reltol=1e-5``. Row
       ``references_step`` then holds every node of every fit net within 0.5% or 0.2 ps of a 10 ps run
       (0.18% on sky130A, 0.14% on ihp-sg13g2).
   * - R22
     - The second value of an SDF ``IOPATH`` belongs to the falling output, so a figure keyed by the
       input edge is swapped on an inverting arc.
     - minor
     - SDF values written by output edge, checked on one inverting arc.
     - Closed. ``pare/sdf.py`` keys every value by the output edge, ``tests/test_sdf.py``
       (``test_iopath_is_keyed_by_the_output_edge_in_all_three_fields``) holds the order on nor2_2,
       and the ``sta_sky130_inverting`` and ``sta_ihp_inverting`` rows hold the values that
       ``report_dcalc`` shows annotated on an inverting driver, both edges, to the written ones.
   * - R23
     - One Ceff put far sinks behind buf_8 up to 2.9 times the bound early.
     - serious
     - A second Ceff over 50% to 90%, joined at 50%.
     - Closed. ``pare/stage.py`` and ``tests/test_stage.py``. The ``stage_sky130`` and ``stage_ihp``
       gates came to 0.172 and 0.844 of the bound (the README's Stages section names the run), the
       worst behind sg13g2_buf_8 at the fastest input. The driver pin's own delay is printed beside
       them and not gated; behind buf_8 it was 1.45 times the bound.
   * - R24
     - Interpolation across the buf_8 grid's step from 13.7 fF to 187 fF put the pin 2 to 13 ps early.
     - serious
     - Driver-table loads no more than 1.5 times apart.
     - Closed. ``pare/characterise.py`` (``driver_loads``) fills every grid so, from 0.5 fF to 1.5
       times its last Liberty load, and ``tests/test_characterise.py`` holds the spacing.
   * - R25
     - The table holds 2% to 98% crossings only, so the start and tail of the pin waveform were not
       defined.
     - minor
     - The 2% to 4% slope back to the start, an exponential from the 96% to 98% segment above 98%.
     - Closed. ``pare/drivers.py`` (``whole_edge``) and its test on a table whose ends differ.

Findings of the review of real designs and central cells
--------------------------------------------------------

The plan gained ``pare design`` on a flow's SPEF and netlist, couplings folded at a stated factor,
receivers of every loading cell kind, real nets and timed paths against ngspice, the central cells
with their flip-flops, a fixed sample of them in CI, and receivers in two parts. The review worked
cases through it on the gcd SPEF and netlists of both kits, with short runs of OpenSTA 3.1.0 and
ngspice at both corners. The rows R33 to R39 come from a reading of the built stage, path and SDF on
sky130A, with its benches run again and the path methods probed on its four worst left-out paths.
The steps named below are those of the order of work in the PARE architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Row
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The netlist join can't read the flow's netlists. Both gcd netlists hold a second module (the
       adder that ``SWAP_ARITH_OPERATORS`` puts in) connected through bus concatenations, bit-selects
       and an escaped port, while the SPEF names its instances flat (``_119_/_184_``) with backslash
       escapes. The adder instance is no Liberty cell, so the planned error stops both designs, and
       309 of 504 nets (sky130hd) and 227 of 430 (ihp-sg13g2) have a hierarchical or escaped name.
     - serious
     - The reader flattens module instances with the SPEF's divider, expands vectors, bit-selects and
       concatenations, brings both escape styles to one form and takes only Liberty cells as cells.
       Every ``*CONN`` pin must join on both fixtures, a planted renamed pin must fail, and OpenSTA's
       ``get_pins -of_objects`` is the second computation.
     - Closed. ``pare/netlist.py`` flattens OpenROAD's netlist with the SPEF's divider and writes every
       name in the SPEF's own form, and ``pare design`` joins it net by net, leaving out by name a net
       whose ``*CONN`` differs. ``tests/test_netlist.py`` joins every pin of both gcd fixtures (504 and
       430 nets), fails a planted renamed pin naming the net and the pin, fails garbled Verilog with
       file and line, and holds the connectivity of every net to OpenSTA's linked design (walked from
       the leaf pins, because ``get_pins -of_objects`` gives only the pins at a net's own level).
       ``tests/test_design.py`` leaves out the net of a renamed pin alone.
   * - R27
     - The timed-path gate would judge no path worth judging. With the kit's Liberty, the held-out SPEF
       and the flow's SDC, the first path made only of planned cells stood at rank 958 of 1,060 on
       sky130hd (slack -8.23 ns against -19.22 ns for the worst) and 942 of 1,005 on ihp-sg13g2 (all
       ending at output ports).
     - serious
     - The gate takes the worst 20 fully characterised paths of each kit with a floor that fails CI,
       prints each path's rank and slack, and lists the worst paths left out with their missing cells.
       The cells that block the 20 worst endpoint paths (about 20 on sky130hd and 5 on ihp-sg13g2) are
       characterised before the gate is built.
     - Open. Step 7d characterises the blocking cells, and step 7f builds the gate.
   * - R28
     - The CI budget can't hold the characterisation of flip-flops. One setup point of ihp-sg13g2
       dfrbpq_1 took 16 runs and 34.8 s on one core, so its 108 constraint points cost about 3,760
       core-seconds (31 minutes on two cores), and edfxtp_1 about 16 to 22 minutes, against about 20
       minutes left of the hour.
     - serious
     - Flip-flops are committed with their generator and judged in CI by signoff's own constraint
       checks, not characterised there. Each constraint is searched by Brent's method on the push-out
       to 1 ps, with one ngspice session per table, swept by ``alter``. Every item of step 7 enters the
       budget with a measured line, and CI fails past 60 minutes.
     - Open. Step 7e, flip-flops of both kits.
   * - R29
     - Read in one OpenSTA session with the kit's Liberty, PARE's library gave Warning 1111 at
       ``link_design`` for every timing group that the kit's cell does not have (six on
       sky130_fd_sc_hd__o21ai_1 B1, eight on sg13g2_mux2_1 A0 and A1), and with the kit's library read
       first the instances silently took the kit's tables.
     - serious
     - Each cell's arc set follows the shipped Liberty, and side states the kit doesn't split are folded
       into the slowest.
     - Closed. ``pare/library.py`` (``kit_groups``) writes every timing group of the shipped cell with
       its related pin, sense, type, ``when`` and ``sdf_cond``, each holding the slowest of the states
       its ``when`` allows, and refuses a group that allows no state, a state whose sense the group
       denies and a pin with no group (``tests/test_library.py``).
       ``test_both_libraries_link_without_a_warning_in_either_order`` reads both libraries in both
       orders, links one instance of every characterised cell with no message, and finds every instance
       linked to PARE's library when it is read first.
   * - R30
     - A receiver's second part counted from the delay threshold to the slew's upper threshold runs
       backwards on a falling input, where 80% of the supply comes before 50%. At nor2_2 pin A falling,
       C1 is 2.90 fF, while 80% to 50% of the supply gives 2.75 fF and 50% to 20% gives 2.48 fF.
     - minor
     - C1 and C2 are counted in the transition's own progress, over 0% to 50% and 50% to 80% of the
       swing from where it starts.
     - Closed. ``pare/drivers.py`` (``input_charges``) counts C1 and C2 in the input ramp's own progress
       on both edges, and ``tests/test_drivers.py`` holds a linear capacitor to C1 = C2 = C on both
       edges and puts a pulse of charge at 65% of a falling ramp in C2 and one at 35% in C1. At nor2_2
       pin A falling (0.2 ns, 2 fF) the characterisation gives C1 2.897 fF and C2 2.484 fF, and the
       window from 80% to 50% of the supply 2.747 fF, the review's three figures.
   * - R31
     - The plan's cell counts mixed the six cells of the specification with those characterised for
       ABC, and the sky130hd share came to 75.6%, not 73%.
     - minor
     - Every count is restated from the netlists with the cells it includes.
     - Open. Step 7d, central cells.
   * - R32
     - The ``[[rebuilt]]`` check of a sample ties only the sample library to its generator, so the
       whole library's copies of the sample cells could go stale unseen.
     - minor
     - A test holds each sample cell's group in the whole library equal to its group in the sample
       library.
     - Open. Step 7d, central cells with the fixed sample in CI.
   * - R33
     - Stages, paths and SDF exist only in benches, and no command takes a user's netlist and SPEF.
     - serious
     - ``pare design`` on a flow's netlist and SPEF.
     - Closed. ``pare design`` stages both gcd fixtures at OpenSTA's slews with the coupling folded at a
       stated factor, measures the receivers of every loading cell kind, prints a line per net and
       writes the design's SDF, which OpenSTA reads back with every written arc annotated (the
       ``design_sky130`` and ``design_ihp`` benches, run DESIGN24 of the README). One real net of each
       fixture is held to an ngspice session of its own SPEF elements.
   * - R34
     - No ramp reproduces the receiver's input at this corner. At sky130_026 ld1:A (clkbuf_4 falling,
       10 ps input) a ramp at the reference sink's own 20/80 slew gave -14.0% and a least-squares ramp
       -14.6%. Driven into the receiver's netlist, the stage's C1 waveform gave -5.7% and its C1/C2
       waveform +0.4%, and the C1/C2 waveform read through the table at its 50% to 90% slope gave
       -4.5% (-4.5% to +2.3% over the four worst left-out paths). On four left-out ihp-sg13g2 paths
       PARE's ramp was 11.8% to 13.8% early, and the C1/C2 waveform through the table came within
       -1.4% to +2.8% at its 50% to 80% slope and +3.2% to +7.8% at its 50% to 90% slope. On sky130A
       the 50% to 80% slope gave -7.1% to -2.2%.
     - serious
     - Receivers in two parts, and an equivalent slew chosen on the fit nets of each kit.
     - Closed for ihp-sg13g2, open for six sky130A receivers. The path reads the receiver's table at the
       equivalent slew of the sink's C1/C2 waveform between its 50% and 90% crossings, the candidate
       with the least worst ratio over both kits' fit nets (1.122 against 1.398 to 1.400 for 20% to 80%
       and 50% to 80%, run PATH23 of the README), and ``tests/test_paths.py`` holds every candidate to a
       ramp's own slew and to the closed form of an exponential. Every ihp-sg13g2 receiver came back into
       the gate (0.716). On sky130A the rising inputs now run late by up to 11.5% and three falling ones
       early by up to 11.9%, so six of 14 receiver arcs and edges stay left out with their errors.
   * - R35
     - The stage leaves out the receivers' charge past 50%. PARE's own charges give C2 at 1.40 to 1.45
       times C1 on every sky130A receiver, and at sky130_026 ld1:A rising the sink slew was 1,585 ps
       against 1,806 ps in ngspice (-12.2%), with no row on sink slews.
     - serious
     - C2 is placed past each sink's 50% crossing, and sink slews are printed against ngspice.
     - Closed. ``pare/stage.py`` loads each sink with C1 up to its delay threshold and with C2 past it,
       joining the two responses there (``tests/test_stage.py``). The stage gates stay at 0.173 and
       0.775, and the sink slews are printed against ngspice by arc and edge: within +7.2% on sky130A
       and down to -17.3% on ihp-sg13g2 (run STAGE23 of the README).
   * - R36
     - An SDF ``COND`` from PARE's own ``sdf_cond`` annotated nothing with the kit's Liberty (Warning
       191, 32 of 40 cell arcs), hierarchical names were escaped whole (``u_sub\/u1/Y``, Warning 185,
       nothing annotated), and without slews OpenSTA timed the receivers at its own, so paths with
       PARE's SDF ran up to 10.2% early on sky130A.
     - serious
     - ``COND`` only where the timing library has an ``sdf_cond``, the divider kept, and the sink slews
       written beside the SDF.
     - Closed. ``pare/sdf.py`` takes each ``COND`` from the
       ``sdf_cond`` of the library's timing group whose ``when`` holds at the side state, escapes
       within each level of a name and keeps the divider, and writes the sink slews as OpenSTA Tcl
       (``set_assigned_transition``, the command that OpenSTA 3.1.0 has).
       ``tests/test_sdf.py`` annotates a two-level netlist in full
       (``test_opensta_annotates_a_two_level_netlist_in_full``), writes a ``COND`` only where the
       library has one, and reads an annotated slew back on both edges. The ``sta_sky130_sdf_*`` and
       ``sta_ihp_sdf_*`` rows read the SDF with each library (no message, no arc left unannotated).
       The slews written are those at which PARE's path model reads each receiver, the equivalent slew
       of step 7a, so with PARE's Liberty OpenSTA follows that model within 0.34% on sky130A and 2.8% on
       ihp-sg13g2, and the worst path moved from -9.63% to +6.44% on ihp-sg13g2 and from -10.2% to
       -11.9% on sky130A, at a receiver that the path gate leaves out (note "OpenSTA beside ngspice",
       run STA23).
   * - R37
     - The written pin ``capacitance`` is the full-swing charge averaged over slews and side states
       (3.321 fF and 3.372 fF at nor2_2 A), while the stage uses C1 (2.81 fF to 2.96 fF), and the
       library holds no receiver model.
     - minor
     - ``receiver_capacitance1_*`` and ``receiver_capacitance2_*`` groups from PARE's own runs.
     - Closed. ``pare/library.py`` writes a pin-level ``receiver_capacitance`` group of each input pin with
       ``receiver_capacitance1_rise``, ``_fall`` and ``receiver_capacitance2_rise``, ``_fall`` over input
       transition, besides ``capacitance``, and both cells configurations pass with OpenSTA and Yosys
       reading the library. The ``drivers_receiver_parts`` row holds one C1 and one C2 to ngspice's own
       integral of the pin current in a batch run (0.014% on sky130_fd_sc_hd__inv_1 A rising at
       1.06 ns, where C2 is 1.50 times C1).
   * - R38
     - A slew outside the driver table (9.9 ps or 5.01 ns at sky130_026) stopped the net with an error,
       so an ideal port transition failed the whole net.
     - minor
     - The driver tables' slew axis reaches down to 1 ps, and a slew past either end stays an error
       naming the net.
     - Closed for the tables. ``pare/characterise.py`` (``driver_slews``) runs every arc that drives
       nets from 1 ps, no two slews below the Liberty grid more than 3.16 times apart, and
       ``tests/test_drivers.py`` looks a table up at 1 ps and 9.9 ps and finds 0.999 ps and 5.001 ns
       refused with the net named. An input port as an ideal ramp comes with ``pare design`` (step 7b).
   * - R39
     - Pins with several side states had internal power only under ``when``, with no group without it.
     - minor
     - A group without ``when`` holding the slowest state.
     - Closed. ``pare/library.py`` (``slowest_energy``) writes a group without ``when`` beside each
       state's, holding at each entry the energy of the state whose delay is largest there
       (``tests/test_library.py``, in both orders of the states).
   * - R62
     - OpenSTA 3.1.0 loads drivers with full-swing pin ``capacitance``, not C1, so sky130A driver stages
       on detailed SPEF read up to 17.1% late (run STA23) and o21ai_1 B1 into three inv_1 misses 10%.
     - serious
     - Timed-path gate (step 7f).
     - Open (``pare:unbuilt:design_paths``).
