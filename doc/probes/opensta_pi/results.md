# OpenSTA pi model probes

We give OpenSTA 3.1.0 two small nets in several forms and record what its delay calculator makes of each one. Both nets are driven by a sky130_fd_sc_hd__nor2_2 (instance u0, arc A to Y) from the sky130A library `sky130_fd_sc_hd__ss_n40C_1v28.lib`. Its inputs `in` and `b` have a fixed 0.2 ns transition. Every case runs in a fresh `sta` process, so no parasitics carry over from one case to the next. The delay calculator is the default one. A run of all eleven cases with `set_delay_calculator dmp_ceff_elmore` added after `setup_design` gave identical RESULT and STORED lines.

Delays and slews are in ns, capacitances in fF and resistances in ohm. Figures are for the max analysis unless marked otherwise. Ceff is the effective capacitance printed by `report_dcalc`. When `report_dcalc` uses no pi model, it prints a lumped `total_output_net_capacitance` instead, and that value is given in the Ceff column.

## Files

| File | Contents |
|---|---|
| `probes.v` | `probe_fanout` (net n1, eight nor2_2 receivers on pin A) and `probe_long` (net n2, one receiver) |
| `fanout_detailed.spef` | n1 as a `*D_NET` with eight 0.75 ohm trunk segments (10 um), 0.25 fF per trunk node (2.0 fF in all) and a 0.5 ohm branch to each receiver |
| `fanout_reduced_wire.spef`, `fanout_pi_wire.tcl` | n1 as a pi model of the wire alone |
| `fanout_reduced_pins.spef`, `fanout_pi_pins.tcl` | n1 as a pi model with 3.617 fF added at every receiver pin |
| `long_detailed.spef` | n2 as a `*D_NET` with ten 30 ohm segments (1 mm, 300 ohm) and 200 fF along them |
| `long_reduced.spef`, `long_pi.tcl` | n2 as a pi model with the receiver pin included |
| `pi_models.py` | pi model (O'Brien and Savarino moment match) and Elmore delays of a `*D_NET` |
| `common.tcl`, `probe1.tcl`, `probe2.tcl` | setup, case selection through `PROBE_CASE`, and reports |
| `run.sh` | runs every case of both probes |

The pi models and Elmore delays in the reduced SPEF files and in the Tcl annotations were computed with these commands.

```
python3 pi_models.py fanout_detailed.spef
python3 pi_models.py fanout_detailed.spef --pin-cap 3.617
python3 pi_models.py long_detailed.spef --pin-cap 3.617
```

The value 3.617 fF is the Liberty `capacitance` of nor2_2 pin A. The same pin has `rise_capacitance` 3.755 fF and `fall_capacitance` 3.479 fF, and OpenSTA uses these per edge. Eight receivers therefore load n1 with 30.04 fF on a rising output and 27.83 fF on a falling one.

As a check on `pi_models.py`, OpenSTA's own reduction of `fanout_detailed.spef` with `-pin_cap_included` (case c of probe 1) stores C2 0.2414, Rpi 3.092 and C1 1.759, which is the script's wire-alone result to four digits.

## Running

```
PDK_ROOT=<pdk root> ./run.sh | grep -E '^(RESULT|STORED)'
```

Each RESULT line gives one case, analysis (max or min) and driver output edge. Each STORED line gives what `sta::find_pi_elmore` and `sta::find_elmore` return for rise and fall under max and min. The full `report_dcalc`, `report_edges` and `report_net` text is printed above these lines. OpenSTA printed no warning and no error in any case.

## Annotation commands in 3.1.0

The argument lists below were read from `info body` of the two procedures and checked by calling them.

- `sta::set_pi_model [-min|-max] drvr_pin c2 rpi c1` and `sta::set_elmore [-min|-max] drvr_pin load_pin elmore` have no edge argument. Each call writes the rise and the fall entry, and both min and max when no flag is given.
- `-rise` and `-fall` are rejected with Error 562, and a fifth positional argument with Error 570.
- Values are in the command units, which for this library are pF, kohm and ns.
- Per-edge values can only be set through `sta::set_pi_model_cmd drvr_pin rf min_max c2 rpi c1` and `sta::set_elmore_cmd drvr_pin load_pin rf min_max elmore`. These take internal SI units and were not exercised here.

## Probe 1 (receiver pin capacitance)

Net n1 has 2.0 fF of wire and 6.5 ohm from the driver to the farthest receiver. The supplied pi models are listed below.

| Pi model | C2 | R1 | C1 | Total |
|---|---|---|---|---|
| Wire alone (d, f) | 0.2414 | 3.092 | 1.759 | 2.00 |
| Wire and pins (e, g) | 3.589 | 3.129 | 27.35 | 30.94 |

| Case | Parasitics | Fall delay | Fall slew | Fall Ceff | Rise delay | Rise slew | Rise Ceff | Pi model used | report_net wire cap |
|---|---|---|---|---|---|---|---|---|---|
| a | `read_spef` detailed | 0.2792 | 0.1921 | 29.8 | 2.3892 | 2.6549 | 32.0 | both edges | 2.0 |
| b | `read_spef -reduce` | 0.2792 | 0.1921 | 29.8 | 2.3892 | 2.6549 | 32.0 | both edges | 2.0 |
| c | `read_spef -reduce -pin_cap_included` | 0.2707 | 0.1807 | 27.8 | 2.2709 | 2.5022 | 30.0 | none | 0.0 |
| d | `*R_NET`, wire alone | 0.2707 | 0.1807 | 27.8 | 2.2709 | 2.5022 | 30.0 | none | 0.0 |
| e | `*R_NET`, wire and pins | 0.2707 | 0.1807 | 27.8 | 2.3239 | 2.5707 | 30.9 | rise only | 0.0 to 0.9 |
| f | `set_pi_model`, wire alone | 0.2707 | 0.1807 | 27.8 | 2.2709 | 2.5022 | 30.0 | none | 0.0 |
| g | `set_pi_model`, wire and pins | 0.2840 | 0.1985 | 30.9 | 2.3239 | 2.5707 | 30.9 | both edges | 0.9 to 3.1 |

The detailed cases a and b time the net at wire plus Liberty pin capacitance (29.8 and 32.0). With case g, OpenSTA loads the driver with the pi model total of 30.9 on both edges and adds no pin capacitance to it. `report_net` then shows the pi total minus the Liberty pin capacitance as wire capacitance (0.9 on the rising edge, 3.1 on the falling one). A supplied pi model is therefore read as holding the pin capacitance.

When the pi total is smaller than the Liberty pin capacitance of the loads (cases c, d and f, 2.0 against 27.8 or 30.0), OpenSTA drops the pi model. The driver is then timed at pin capacitance alone, the 2.0 fF of wire disappears from the load, `report_net` shows no wire capacitance and the wire arcs to the receivers have zero delay. This agrees with `GraphDelayCalc::parasiticLoad` in a version of the public OpenSTA source (not necessarily the 3.1.0 tag), which treats a pi model as pin plus wire capacitance and ignores it when the pin capacitance is larger.

Case g uses the single `capacitance` value for both edges, so its fall Ceff is 1.1 higher and its rise Ceff 1.1 lower than case a. That moves the fall delay by +1.7 % and the rise delay by -2.7 %.

## Probe 2 (edges of a reduced net)

Net n2 has 300 ohm and 200 fF of wire and one receiver. Both `long_reduced.spef` and `long_pi.tcl` hold C2 34.76, R1 147.68 and C1 168.86 (203.62 in all, with the 3.617 pin included) and an Elmore delay of 0.0310851 ns to u1/A. Case d reads no parasitics and gives the pin-capacitance-only reference.

| Case | Parasitics | Fall delay | Fall slew | Fall Ceff | Rise delay | Rise slew | Rise Ceff |
|---|---|---|---|---|---|---|---|
| a | `read_spef` of `*R_NET` | 0.1632 | 0.0478 | 3.5 | 12.5201 | 15.7306 | 203.3 |
| b | `set_pi_model`, `set_elmore` | 1.0069 | 1.1721 | 199.6 | 12.5201 | 15.7306 | 203.3 |
| c | `read_spef` detailed | 1.0064 | 1.1713 | 199.5 | 12.5282 | 15.7412 | 203.4 |
| d | none | 0.1632 | 0.0478 | 3.5 | 0.7033 | 0.5032 | 3.8 |

| Case | Wire delay to u1/A, fall | Wire delay to u1/A, rise | u1/A fall slew | u1/A rise slew |
|---|---|---|---|---|
| a | 0 | 0.031080 | 0.0478 | 16.0727 |
| b | 0.030985 | 0.031080 | 1.2308 | 16.0727 |
| c | 0.030944 | 0.031121 | 1.2300 | 16.0835 |

In case a the falling driver arc is timed at the receiver pin capacitance alone. Its figures are exactly those of case d, and the falling wire arc has zero delay. The rising arc uses the pi model and matches case b. The min analysis of case a times both edges at pin capacitance alone (rise 0.7033, as in case d). The Tcl annotation of case b reaches both edges and both analyses and agrees with the detailed net within 0.1 % on every driver figure.

What OpenSTA stores was read back with `sta::find_pi_elmore u0/Y <rf> <min_max>` (C2/Rpi/C1) and `sta::find_elmore u0/Y u1/A <rf> <min_max>` (ps).

| Case | Rise, max | Fall, max | Rise, min | Fall, min |
|---|---|---|---|---|
| a | 34.76/147.7/168.9, 31.09 | empty list, 0 | empty list, 0 | empty list, 0 |
| b | 34.76/147.7/168.9, 31.09 | 34.76/147.7/168.9, 31.09 | same | same |
| c | 34.78/147.8/169.0, 31.13 | 34.73/147.6/168.7, 31.04 | as max | as max |

The `*R_NET` pi model is therefore stored under rise and max only. Probe 1 shows the same pattern for cases d and e. This agrees with `SpefReader::rspfDrvrBegin` in a version of the public OpenSTA source, which saves the one pi model of a reduced net under the rise transition and the max analysis.

The 200 fF load is far above the nor2_2 `max_capacitance` of 0.0626 pF in this corner, which is also the last `index_2` point of its tables. The driver figures of cases a (rise), b and c are therefore linear extrapolations from the last table column. This applies equally to every case that uses the pi model.

## Claims

| Claim | Result |
|---|---|
| A supplied pi model is taken as the whole load, without receiver pin capacitance | Holds when the pi total is at least the Liberty pin capacitance of the loads (probe 1, cases e and g). When it is smaller, the pi model is discarded and the load is the pin capacitance alone, without the wire (cases c, d and f). |
| A reduced SPEF net is used for the rising edge only, so falling arcs see pin capacitance alone | Holds for `read_spef` without `-min` or `-max`. The falling arc of probe 2 case a equals the no-parasitics case, `find_pi_elmore` returns an empty list for fall, and the min analysis sees pin capacitance alone on both edges. |

## Other observations

- `report_dcalc` in 3.1.0 skips wire edges. Wire delays were read with `report_edges` and load slews with the pin properties `slew_max_rise`, `slew_max_fall`, `slew_min_rise` and `slew_min_fall`.
- The SPEF reader rejects a header without `*DESIGN_FLOW` (Error 1670, syntax error). A run of all cases with `PIN_CAP NONE` in `fanout_reduced_pins.spef` and `long_reduced.spef`, instead of the `PIN_CAP INPUT_ONLY` they carry, gave identical RESULT and STORED lines.
- `read_spef -reduce` (case b of probe 1) stores separate rise and fall pi models, built with the per-edge Liberty pin capacitances, for both min and max.
