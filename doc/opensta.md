# OpenSTA beside ngspice

The `sta_sky130` and `sta_ihp` benches put the 40 unseen nets of each kit into one design, with each
net's driver cell fed from a port of its own, its side inputs tied, and each receiver cell driving an
output port loaded with 2 fF, as in the reference runs. OpenSTA 3.1.0 then times every path, from
the driver's input to each receiver's output, at the gate's four input slews and both input edges,
once with the kit's own Liberty of the corner and once with PARE's Liberty of the driver cells. The
net reaches OpenSTA in one of six forms:

| Source | What OpenSTA reads |
|---|---|
| reduced SPEF (*R_NET) | `pare reduce`'s pi model and Elmore delays |
| reduced SPEF (*D_NET) | the same pi model and Elmore delays as a small network (`pare reduce --dnet`), read with `-pin_cap_included` |
| Tcl annotation | `sta::set_pi_model` and `sta::set_elmore` from `pare reduce`, per edge and analysis |
| detailed SPEF, arnoldi | the whole tree, with OpenSTA's `arnoldi` delay calculator, as a reference point |
| PARE's SDF | PARE's own stage figures as `IOPATH` and `INTERCONNECT` delays, with the detailed SPEF for the slews that SDF does not carry |
| PARE's SDF and sink slews | the same SDF, and the equivalent slew of the stage's waveform at every load pin, rise and fall, set with `set_assigned_transition` from a Tcl file written beside it |

Every figure is set against the reference runs of the same nets: the driver arc (driver input to
driver pin) and the pin's slew against ngspice's driver pin, the wire (driver pin to load pin) in ps
against ngspice's sink less its pin, and the path against ngspice's receiver output. No bound is set
on OpenSTA's own accuracy, and the stage and path gates judge PARE's figures, not these.

What the tables show:

- With the kit's Liberty, sky130A paths run about 22% slow against ngspice, because the kit's tables
  were made from extracted cells and PARE's runs use the plain netlists that signoff simulates. On
  ihp-sg13g2 the two libraries agree within a few percent.
- The *R_NET form is read on the rising edge and the max analysis alone, so a falling driver arc sees
  its pin capacitance alone: its worst driver figure is 90% early on sky130A and 87% on ihp-sg13g2.
  The *D_NET form is applied on both edges and comes within the same spread as the Tcl annotation and
  the detailed net.
- PARE's SDF puts the driver arc within 1.4% on sky130A and 7.2% on ihp-sg13g2 (the stage model's own
  pin error behind sg13g2_buf_8) with either library, and its paths within a median of 1.6% to 6.4%,
  since OpenSTA still computes each receiver's own arc.
- The wire delays stay within 8 ps of ngspice's from every source but the *R_NET, whose falling edge
  is up to 80 ps early.

## PARE's SDF

An `IOPATH` carries a `COND` only where the library that times the design has one for the arc, which
is the `sdf_cond` of the timing group of that cell, input and output whose `when` holds at the arc's
side state. PARE's library writes the kit's own arc set, `sdf_cond`s included, so both libraries give
the same conditions, and the bench still writes one SDF for each library and reads it with that
library. Names are escaped within each level of the hierarchy and the divider between levels is
kept, so an instance `u1` inside `u_sub` is `u_sub/u1`, while a divider that SPEF escapes inside a
name (`a\/b`) stays part of its level.

| Kit | Library | `IOPATH` per file | With a `COND` | `INTERCONNECT` per file | Not annotated | OpenSTA messages |
|---|---|---|---|---|---|---|
| sky130A | kit | 40 | 0 | 183 | 0 | 0 |
| sky130A | PARE | 40 | 0 | 183 | 0 | 0 |
| ihp-sg13g2 | kit | 40 | 8 (mux2_1 S) | 192 | 0 | 0 |
| ihp-sg13g2 | PARE | 40 | 8 (mux2_1 S) | 192 | 0 | 0 |

SDF carries no slews. Without the Tcl file, OpenSTA takes each receiver's input slew from its own
delay calculation on the detailed SPEF. With it, OpenSTA reads each receiver's table at the
equivalent slew of the stage's waveform at that sink (the 20/80 slew of a ramp with the waveform's
slope from 50% to 90%), which is where PARE's own path figure reads it, so OpenSTA's paths follow
PARE's path model. With PARE's Liberty they came within 0.338% of PARE's own path figures on sky130A
and within 2.80% on ihp-sg13g2, where the Liberty's one group of mux2_1 A0 and A1 holds the slower of
the two side states while the path model reads the receiver's own state. The path model's error
comes with them, so on sky130A the worst path with the slews, at sky130_026 ld1:A (clkbuf_4,
falling, at the fastest input slew), ends at a receiver that the path gate leaves out
(`lib/path_left_out.csv`), while on ihp-sg13g2 every path keeps within 10%.

| Kit | Library | Receiver slew | Median of magnitude | Worst | Worst sink |
|---|---|---|---|---|---|
| sky130A | kit | OpenSTA's | 6.38% | +28.3% | sky130_031 ld2:A, fall |
| sky130A | kit | PARE's equivalent slew | 6.82% | +31.3% | sky130_046 ld5:A, rise |
| sky130A | PARE | OpenSTA's | 1.68% | -10.2% | sky130_026 ld1:A, fall |
| sky130A | PARE | PARE's equivalent slew | 2.57% | -11.9% | sky130_026 ld1:A, fall |
| ihp-sg13g2 | kit | OpenSTA's | 2.24% | -8.65% | ihp_043 ld5:S, rise |
| ihp-sg13g2 | kit | PARE's equivalent slew | 1.37% | +13.5% | ihp_058 ld3:A, rise |
| ihp-sg13g2 | PARE | OpenSTA's | 1.62% | -9.63% | ihp_048 ld4:A1, rise |
| ihp-sg13g2 | PARE | PARE's equivalent slew | 1.74% | +6.44% | ihp_049 ld7:A_N, rise |

The errors are of the path (driver input to receiver output) against ngspice, over 1,464 paths on
sky130A and 1,536 on ihp-sg13g2, and the edge is that of the driver's output. With PARE's Liberty
the slews carry PARE's own path model into OpenSTA, and the worst path on ihp-sg13g2 moves from
-9.63% to +6.44%. With the kit's Liberty they give no such gain, because the kit's tables are not
those that the path model reads.

## Runs

The tables and histograms below are those that `python -m benches.sta sky130A` and
`python -m benches.sta ihp-sg13g2` (benches/sta.py) wrote on 2026-12-21 on this host (run STA23),
with the libraries that follow the kit's arc sets and carry the receivers in two parts, the cases and
the reference runs of that day, copied here unchanged, and so are the figures of the section on
PARE's SDF. The PNG files beside this note are the same runs' histograms of
the path error (`doc/opensta_sky130A.png`, `doc/opensta_ihp-sg13g2.png`).

### sky130A

| Library | Source | Figure | Count | Median of magnitude | Worst |
|---|---|---|---|---|---|
| kit | reduced SPEF (*R_NET) | driver input to driver pin | 1464 | 15.2 % | +102 % |
| kit | reduced SPEF (*R_NET) | driver pin slew | 1464 | 17.1 % | +112 % |
| kit | reduced SPEF (*R_NET) | driver pin to load pin | 1464 | 0.181 ps | -80.3 ps |
| kit | reduced SPEF (*R_NET) | driver input to receiver output | 1464 | 15.5 % | -53.5 % |
| kit | reduced SPEF (*D_NET) | driver input to driver pin | 1464 | 24.2 % | +130 % |
| kit | reduced SPEF (*D_NET) | driver pin slew | 1464 | 22.6 % | +136 % |
| kit | reduced SPEF (*D_NET) | driver pin to load pin | 1464 | 0.111 ps | +1.6 ps |
| kit | reduced SPEF (*D_NET) | driver input to receiver output | 1464 | 22.6 % | +57.9 % |
| kit | Tcl annotation | driver input to driver pin | 1464 | 24.1 % | +122 % |
| kit | Tcl annotation | driver pin slew | 1464 | 21.2 % | +126 % |
| kit | Tcl annotation | driver pin to load pin | 1464 | 0.102 ps | +1.6 ps |
| kit | Tcl annotation | driver input to receiver output | 1464 | 22.1 % | +52.7 % |
| kit | detailed SPEF, arnoldi | driver input to driver pin | 1464 | 24.1 % | +122 % |
| kit | detailed SPEF, arnoldi | driver pin slew | 1464 | 21.9 % | +132 % |
| kit | detailed SPEF, arnoldi | driver pin to load pin | 1464 | 0.103 ps | +4.65 ps |
| kit | detailed SPEF, arnoldi | driver input to receiver output | 1464 | 22.2 % | +52.7 % |
| kit | PARE's SDF, detailed SPEF for slews | driver input to driver pin | 1464 | 0.14 % | -1.38 % |
| kit | PARE's SDF, detailed SPEF for slews | driver pin slew | 1464 | 21.2 % | +126 % |
| kit | PARE's SDF, detailed SPEF for slews | driver pin to load pin | 1464 | 0.0467 ps | +5.43 ps |
| kit | PARE's SDF, detailed SPEF for slews | driver input to receiver output | 1464 | 6.38 % | +28.3 % |
| kit | PARE's SDF and sink slews | driver input to driver pin | 1464 | 0.14 % | -1.38 % |
| kit | PARE's SDF and sink slews | driver pin slew | 1464 | 21.2 % | +126 % |
| kit | PARE's SDF and sink slews | driver pin to load pin | 1464 | 0.0467 ps | +5.43 ps |
| kit | PARE's SDF and sink slews | driver input to receiver output | 1464 | 6.82 % | +31.3 % |
| pare | reduced SPEF (*R_NET) | driver input to driver pin | 1464 | 5.73 % | -89.9 % |
| pare | reduced SPEF (*R_NET) | driver pin slew | 1464 | 3.71 % | -94.9 % |
| pare | reduced SPEF (*R_NET) | driver pin to load pin | 1464 | 0.131 ps | -80.3 ps |
| pare | reduced SPEF (*R_NET) | driver input to receiver output | 1464 | 4.07 % | -63.8 % |
| pare | reduced SPEF (*D_NET) | driver input to driver pin | 1464 | 2.39 % | +17.6 % |
| pare | reduced SPEF (*D_NET) | driver pin slew | 1464 | 2.25 % | +26.9 % |
| pare | reduced SPEF (*D_NET) | driver pin to load pin | 1464 | 0.0703 ps | -2.21 ps |
| pare | reduced SPEF (*D_NET) | driver input to receiver output | 1464 | 2.53 % | +9.54 % |
| pare | Tcl annotation | driver input to driver pin | 1464 | 2.39 % | +16.9 % |
| pare | Tcl annotation | driver pin slew | 1464 | 2.31 % | +27.4 % |
| pare | Tcl annotation | driver pin to load pin | 1464 | 0.071 ps | -2.22 ps |
| pare | Tcl annotation | driver input to receiver output | 1464 | 2.54 % | +9.54 % |
| pare | detailed SPEF, arnoldi | driver input to driver pin | 1464 | 2.38 % | +17.1 % |
| pare | detailed SPEF, arnoldi | driver pin slew | 1464 | 2.92 % | +27.4 % |
| pare | detailed SPEF, arnoldi | driver pin to load pin | 1464 | 0.0744 ps | +5.45 ps |
| pare | detailed SPEF, arnoldi | driver input to receiver output | 1464 | 2.55 % | +9.54 % |
| pare | PARE's SDF, detailed SPEF for slews | driver input to driver pin | 1464 | 0.14 % | -1.38 % |
| pare | PARE's SDF, detailed SPEF for slews | driver pin slew | 1464 | 2.31 % | +27.4 % |
| pare | PARE's SDF, detailed SPEF for slews | driver pin to load pin | 1464 | 0.0467 ps | +5.43 ps |
| pare | PARE's SDF, detailed SPEF for slews | driver input to receiver output | 1464 | 1.68 % | -10.2 % |
| pare | PARE's SDF and sink slews | driver input to driver pin | 1464 | 0.14 % | -1.38 % |
| pare | PARE's SDF and sink slews | driver pin slew | 1464 | 2.31 % | +27.4 % |
| pare | PARE's SDF and sink slews | driver pin to load pin | 1464 | 0.0467 ps | +5.43 ps |
| pare | PARE's SDF and sink slews | driver input to receiver output | 1464 | 2.57 % | -11.9 % |

Histograms of the path error, driver input to receiver output, in % of ngspice's figure:

```
   kit reduced   <-50:2 -50..-20:101 -20..-10:191 -10..-5:80 -5..-2:28 -2..0:29 0..2:33 2..5:57 5..10:209 10..20:274 20..50:460 >=50:0
   kit dnet      <-50:0 -50..-20:24 -20..-10:89 -10..-5:3 -5..-2:0 -2..0:3 0..2:10 2..5:80 5..10:194 10..20:247 20..50:801 >=50:13
   kit tcl       <-50:0 -50..-20:24 -20..-10:89 -10..-5:3 -5..-2:0 -2..0:3 0..2:10 2..5:83 5..10:195 10..20:259 20..50:797 >=50:1
   kit arnoldi   <-50:0 -50..-20:24 -20..-10:89 -10..-5:3 -5..-2:0 -2..0:3 0..2:9 2..5:80 5..10:200 10..20:254 20..50:801 >=50:1
   kit sdf       <-50:0 -50..-20:0 -20..-10:1 -10..-5:16 -5..-2:28 -2..0:55 0..2:136 2..5:296 5..10:514 10..20:379 20..50:39 >=50:0
   kit sdf_slews <-50:0 -50..-20:0 -20..-10:26 -10..-5:14 -5..-2:65 -2..0:183 0..2:234 2..5:163 5..10:339 10..20:385 20..50:55 >=50:0
  pare reduced   <-50:17 -50..-20:235 -20..-10:205 -10..-5:119 -5..-2:91 -2..0:171 0..2:294 2..5:255 5..10:77 10..20:0 20..50:0 >=50:0
  pare dnet      <-50:0 -50..-20:0 -20..-10:0 -10..-5:98 -5..-2:281 -2..0:276 0..2:294 2..5:407 5..10:108 10..20:0 20..50:0 >=50:0
  pare tcl       <-50:0 -50..-20:0 -20..-10:0 -10..-5:96 -5..-2:282 -2..0:277 0..2:294 2..5:407 5..10:108 10..20:0 20..50:0 >=50:0
  pare arnoldi   <-50:0 -50..-20:0 -20..-10:0 -10..-5:95 -5..-2:266 -2..0:302 0..2:286 2..5:407 5..10:108 10..20:0 20..50:0 >=50:0
  pare sdf       <-50:0 -50..-20:0 -20..-10:1 -10..-5:249 -5..-2:277 -2..0:572 0..2:253 2..5:112 5..10:0 10..20:0 20..50:0 >=50:0
  pare sdf_slews <-50:0 -50..-20:0 -20..-10:12 -10..-5:177 -5..-2:276 -2..0:271 0..2:255 2..5:375 5..10:80 10..20:18 20..50:0 >=50:0
```

### ihp-sg13g2

| Library | Source | Figure | Count | Median of magnitude | Worst |
|---|---|---|---|---|---|
| kit | reduced SPEF (*R_NET) | driver input to driver pin | 1536 | 6.97 % | -87.7 % |
| kit | reduced SPEF (*R_NET) | driver pin slew | 1536 | 16.2 % | -90.6 % |
| kit | reduced SPEF (*R_NET) | driver pin to load pin | 1536 | 0.754 ps | -51.3 ps |
| kit | reduced SPEF (*R_NET) | driver input to receiver output | 1536 | 4.02 % | -84.3 % |
| kit | reduced SPEF (*D_NET) | driver input to driver pin | 1536 | 5.2 % | +24.6 % |
| kit | reduced SPEF (*D_NET) | driver pin slew | 1536 | 8.55 % | +41.4 % |
| kit | reduced SPEF (*D_NET) | driver pin to load pin | 1536 | 0.122 ps | -3.69 ps |
| kit | reduced SPEF (*D_NET) | driver input to receiver output | 1536 | 2.15 % | +21 % |
| kit | Tcl annotation | driver input to driver pin | 1536 | 4.77 % | +22.7 % |
| kit | Tcl annotation | driver pin slew | 1536 | 9.5 % | +40.5 % |
| kit | Tcl annotation | driver pin to load pin | 1536 | 0.114 ps | -3.69 ps |
| kit | Tcl annotation | driver input to receiver output | 1536 | 2.02 % | +19.4 % |
| kit | detailed SPEF, arnoldi | driver input to driver pin | 1536 | 4.76 % | +22.8 % |
| kit | detailed SPEF, arnoldi | driver pin slew | 1536 | 8.79 % | +42.4 % |
| kit | detailed SPEF, arnoldi | driver pin to load pin | 1536 | 0.117 ps | +7.74 ps |
| kit | detailed SPEF, arnoldi | driver input to receiver output | 1536 | 2.08 % | +20.2 % |
| kit | PARE's SDF, detailed SPEF for slews | driver input to driver pin | 1536 | 0.218 % | -7.23 % |
| kit | PARE's SDF, detailed SPEF for slews | driver pin slew | 1536 | 9.5 % | +40.5 % |
| kit | PARE's SDF, detailed SPEF for slews | driver pin to load pin | 1536 | 0.0655 ps | +8.71 ps |
| kit | PARE's SDF, detailed SPEF for slews | driver input to receiver output | 1536 | 2.24 % | -8.65 % |
| kit | PARE's SDF and sink slews | driver input to driver pin | 1536 | 0.218 % | -7.23 % |
| kit | PARE's SDF and sink slews | driver pin slew | 1536 | 9.5 % | +40.5 % |
| kit | PARE's SDF and sink slews | driver pin to load pin | 1536 | 0.0655 ps | +8.71 ps |
| kit | PARE's SDF and sink slews | driver input to receiver output | 1536 | 1.37 % | +13.5 % |
| pare | reduced SPEF (*R_NET) | driver input to driver pin | 1536 | 6.88 % | -86.7 % |
| pare | reduced SPEF (*R_NET) | driver pin slew | 1536 | 11.8 % | -90.4 % |
| pare | reduced SPEF (*R_NET) | driver pin to load pin | 1536 | 0.668 ps | -51.3 ps |
| pare | reduced SPEF (*R_NET) | driver input to receiver output | 1536 | 3.16 % | -82.8 % |
| pare | reduced SPEF (*D_NET) | driver input to driver pin | 1536 | 5.35 % | +31.4 % |
| pare | reduced SPEF (*D_NET) | driver pin slew | 1536 | 6.16 % | +42.2 % |
| pare | reduced SPEF (*D_NET) | driver pin to load pin | 1536 | 0.212 ps | -3.17 ps |
| pare | reduced SPEF (*D_NET) | driver input to receiver output | 1536 | 2.26 % | +14.2 % |
| pare | Tcl annotation | driver input to driver pin | 1536 | 5.28 % | +31.4 % |
| pare | Tcl annotation | driver pin slew | 1536 | 6.16 % | +42.2 % |
| pare | Tcl annotation | driver pin to load pin | 1536 | 0.21 ps | -3.17 ps |
| pare | Tcl annotation | driver input to receiver output | 1536 | 2.22 % | +14.1 % |
| pare | detailed SPEF, arnoldi | driver input to driver pin | 1536 | 5.28 % | +31.1 % |
| pare | detailed SPEF, arnoldi | driver pin slew | 1536 | 5.35 % | +45.7 % |
| pare | detailed SPEF, arnoldi | driver pin to load pin | 1536 | 0.215 ps | +9.27 ps |
| pare | detailed SPEF, arnoldi | driver input to receiver output | 1536 | 2.55 % | +14.2 % |
| pare | PARE's SDF, detailed SPEF for slews | driver input to driver pin | 1536 | 0.218 % | -7.23 % |
| pare | PARE's SDF, detailed SPEF for slews | driver pin slew | 1536 | 6.16 % | +42.2 % |
| pare | PARE's SDF, detailed SPEF for slews | driver pin to load pin | 1536 | 0.0655 ps | +8.71 ps |
| pare | PARE's SDF, detailed SPEF for slews | driver input to receiver output | 1536 | 1.62 % | -9.63 % |
| pare | PARE's SDF and sink slews | driver input to driver pin | 1536 | 0.218 % | -7.23 % |
| pare | PARE's SDF and sink slews | driver pin slew | 1536 | 6.16 % | +42.2 % |
| pare | PARE's SDF and sink slews | driver pin to load pin | 1536 | 0.0655 ps | +8.71 ps |
| pare | PARE's SDF and sink slews | driver input to receiver output | 1536 | 1.74 % | +6.44 % |

Histograms of the path error, driver input to receiver output, in % of ngspice's figure:

```
   kit reduced   <-50:112 -50..-20:151 -20..-10:151 -10..-5:110 -5..-2:240 -2..0:273 0..2:192 2..5:160 5..10:119 10..20:28 20..50:0 >=50:0
   kit dnet      <-50:0 -50..-20:0 -20..-10:14 -10..-5:23 -5..-2:203 -2..0:356 0..2:360 2..5:286 5..10:234 10..20:57 20..50:3 >=50:0
   kit tcl       <-50:0 -50..-20:0 -20..-10:16 -10..-5:33 -5..-2:226 -2..0:395 0..2:369 2..5:240 5..10:210 10..20:47 20..50:0 >=50:0
   kit arnoldi   <-50:0 -50..-20:0 -20..-10:16 -10..-5:35 -5..-2:210 -2..0:348 0..2:397 2..5:227 5..10:239 10..20:63 20..50:1 >=50:0
   kit sdf       <-50:0 -50..-20:0 -20..-10:0 -10..-5:119 -5..-2:705 -2..0:538 0..2:123 2..5:45 5..10:6 10..20:0 20..50:0 >=50:0
   kit sdf_slews <-50:0 -50..-20:0 -20..-10:0 -10..-5:16 -5..-2:218 -2..0:338 0..2:626 2..5:262 5..10:63 10..20:13 20..50:0 >=50:0
  pare reduced   <-50:114 -50..-20:116 -20..-10:106 -10..-5:67 -5..-2:133 -2..0:203 0..2:399 2..5:265 5..10:124 10..20:9 20..50:0 >=50:0
  pare dnet      <-50:0 -50..-20:0 -20..-10:0 -10..-5:0 -5..-2:49 -2..0:173 0..2:534 2..5:480 5..10:270 10..20:30 20..50:0 >=50:0
  pare tcl       <-50:0 -50..-20:0 -20..-10:0 -10..-5:0 -5..-2:49 -2..0:175 0..2:551 2..5:470 5..10:264 10..20:27 20..50:0 >=50:0
  pare arnoldi   <-50:0 -50..-20:0 -20..-10:0 -10..-5:0 -5..-2:23 -2..0:134 0..2:482 2..5:572 5..10:296 10..20:29 20..50:0 >=50:0
  pare sdf       <-50:0 -50..-20:0 -20..-10:0 -10..-5:98 -5..-2:527 -2..0:822 0..2:89 2..5:0 5..10:0 10..20:0 20..50:0 >=50:0
  pare sdf_slews <-50:0 -50..-20:0 -20..-10:0 -10..-5:2 -5..-2:174 -2..0:316 0..2:562 2..5:455 5..10:27 10..20:0 20..50:0 >=50:0
```
