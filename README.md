# riserows

riserows is a SKY130 standard-cell library for always-on logic that runs near threshold. We draw the cells in a compact 2.72 um source template (`rrsrc`) that abuts sky130_fd_sc_hd in the same rows. A retargeter in Tcl moves them into a taller 4.08 um, 12-track template (`rr12t`) with relaxed rules, and adds redundant contacts, for better yield on a shuttle.

Every cell is built only from nfet_01v8_lvt and pfet_01v8_lvt. In SKY130 the nfet_01v8_lvt is the weak device near threshold and the pfet_01v8_lvt is the leaky one, so the pull-down of the inverter and of each NOR branch is two stacked nMOS, and every pMOS is drawn long (L = 1.0 um, and 1.2 um in the AOI21) to cut its off-current. The lengths are set by the sizing study below. The NAND keeps a standard series pull-down with an up-sized pMOS. The AOI21 and OAI21 are built as the NAND is: their nMOS are stacked only where the function puts them in series, and every pMOS is up-sized in length. In each of them the worst low output has two nMOS in series against two off pMOS in parallel, the NAND's case, so the pMOS length alone holds the ratio rule, and a further nMOS stack would halve the pull-down current again. The AOI21 takes L = 1.2 um because at 1.0 um one of 50 mismatch samples of its extracted netlist fell below the ratio rule. Cells are checked at 1.8 V and at a 0.30 V low supply.

## Cells

Each source cell is a Magic Tcl paint script in `cells/rrsrc/`, built on the helpers in `magic/paint.tcl`, which read the template table `tech/templates.tcl` and refuse any drawing past the template's limits. The schematics in `cdl/rrsrc/` are written by hand, apart from the layout. The LEF views in `lef/rrsrc/` are written by Magic's `lef write` and are compared with the rebuilt ones on every run.

| cell | function | devices | width (sites) | area (um2) | nearest kit cell | kit area (um2) |
|---|---|---|---|---|---|---|
| rrsrc__inv_1 | Y = !A | 2 stacked nMOS W 0.52 L 0.40, pMOS W 0.42 L 1.0 | 4 | 5.005 | sky130_fd_sc_hd__inv_1 | 3.754 |
| rrsrc__nand2_1 | Y = !(A & B) | series nMOS W 0.52 L 0.50, parallel pMOS W 0.42 L 1.0 | 7 | 8.758 | sky130_fd_sc_hd__nand2_1 | 3.754 |
| rrsrc__nor2_1 | Y = !(A \| B) | 2 branches of 2 stacked nMOS W 0.52 L 0.40, series pMOS W 0.42 L 1.0 | 7 | 8.758 | sky130_fd_sc_hd__nor2_1 | 3.754 |
| rrsrc__aoi21_1 | Y = !((A1 & A2) \| B1) | series A1, A2 beside B1 nMOS W 0.52 L 0.50, parallel A1, A2 in series with B1 pMOS W 0.42 L 1.2 | 11 | 13.763 | sky130_fd_sc_hd__a21oi_1 | 5.005 |
| rrsrc__oai21_1 | Y = !((A1 \| A2) & B1) | parallel A1, A2 in series with B1 nMOS W 0.52 L 0.50, series A1, A2 beside B1 pMOS W 0.42 L 1.0 | 10 | 12.512 | sky130_fd_sc_hd__o21ai_1 | 5.005 |
| rrsrc__inv_2 | Y = !A | two inv_1 branches in parallel: 2 stacks of 2 nMOS W 0.52 L 0.40, 2 parallel pMOS W 0.42 L 1.0 | 7 | 8.758 | sky130_fd_sc_hd__inv_2 | 3.754 |
| rrsrc__buf_2 | X = A | an inv_1 stage driving an inv_2 stage, at inv_1's device sizes | 11 | 13.763 | sky130_fd_sc_hd__buf_2 | 5.005 |
| rrsrc__conb_1 | HI = 1, LO = 0 | pMOS W 0.42 L 0.50 to HI with its gate on LO, nMOS W 0.52 L 0.50 to LO with its gate on HI | 4 | 5.005 | sky130_fd_sc_hd__conb_1 | 3.754 |
| rrsrc__tap_1 | ties the well to VPWR and the substrate to VGND | none | 1 | 1.251 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.251 |
| rrsrc__fill_1 | filler: rails, well, implant bands and HVTP strip across one site | none | 1 | 1.251 | sky130_fd_sc_hd__fill_1 | 1.251 |

The areas are the figures of `signoff run signoff/rrsrc.toml` on the files of commit 9e252f6, and for inv_2, buf_2, conb_1 and fill_1 of the same command on the working tree committed as 26d882c. The kit areas are the sizes in the kit's LEF.

inv_2 and buf_2 draw inv_1's devices, so their ratios at 0.30 V are inv_1's (246 and 41,900 at tt, 2,370 and 9,340 at ss on the ratio bench), and the sizing study was not run again for them. buf_2's two stages keep separate diffusion 0.27 um apart, because the inner node of the first drives the second; that takes 11 sites against the 4 of the kit's buf_2. conb_1 is a tie built from devices, since the retargeter carries no resistor layer: each output holds the gate of the device that drives the other. From a start with HI low and LO high it comes right through leakage alone, which took microseconds at tt_025C_0v30 in a one-off transient of its extracted netlist, whose deck was not kept. At ss_025C_0v30 it is slower; no run of the project has timed it there, so no bound on the time is given. fill_1 has no device and keeps the rails, the well, the full-width implant bands and the HVTP strip continuous; the source template grows LVTN from devices, so a filler has none. Delay, energy and leakage beside the kit are in `doc/kit_compare.md`.

Pins are on li1 (A, B, A1, A2, B1, Y) with VPWR and VGND on the met1 rails, and VPB and VNB as labels on the well and the substrate. The site is the kit's unithd. Every rrsrc cell carries a full-width HVTP strip from y = 2.34 to 2.91 um, across its VPWR edge, so the HVTP bands of kit neighbours always join (design review R13), and beside a kit cell at a row's outer VPWR edge, where the kit's band stops, the two bands join along 0.38 um (R15). Its pFET diffusion ends at least 0.36 um below the strip, at y = 1.98 um or lower.

## Release 1

The first release is the five logic cells and the tap in the source template. DRC, LVS and function come from one run, `signoff run signoff/rrsrc.toml` on the files of commit 9e252f6: DRC is the kit's KLayout deck and Magic's full rules, LVS is Magic's extraction against the hand-written CDL through netgen, and function is signoff's logic check, which steps every input vector through the extracted cell in ngspice and compares the settled output with the Liberty function and the Verilog model at each corner. The derived Vdd,min is that of the cell's worst device at tt, 25 C, and the lowest supply at all five corners comes from `make supply`, both at commit 9e252f6.

| cell | DRC | LVS | function at 1.8 V (tt, ss 1.60 V 100 C) | function at 0.30 V (tt, ss) | derived Vdd,min (mV) | margin to 0.30 V (mV) | lowest supply, all five corners (mV) |
|---|---|---|---|---|---|---|---|
| rrsrc__inv_1 | clean | 3 devices, 6 ports match | pass | pass | 142.3 | 157.7 | 345 |
| rrsrc__nand2_1 | clean | 4 devices, 7 ports match | pass | pass | 142.3 | 157.7 | 360 |
| rrsrc__nor2_1 | clean | 6 devices, 7 ports match | pass | pass | 142.3 | 157.7 | 345 |
| rrsrc__aoi21_1 | clean | 6 devices, 8 ports match | pass | pass | 142.4 | 157.6 | 345 |
| rrsrc__oai21_1 | clean | 6 devices, 8 ports match | pass | pass | 142.3 | 157.7 | 360 |
| rrsrc__tap_1 | clean | 2 ports match, no device | no logic | no logic | none | none | none |

The pfet_01v8_lvt of W 0.42 um sets each derived Vdd,min (L = 1.0 um, and 1.2 um in aoi21_1). The same run gives the worst ratios of the library at 0.30 V: Ion,n / Ioff,p of 140.4 (nand2_1 at tt) and Ion,p / Ioff,n of 751 (aoi21_1 at ss), against the rule of 50. Function at fs and 0.30 V is not claimed, since the cells need 345 to 360 mV there.

## Sizing

`make sizing` runs the sizing study and writes `doc/sizing_report.md`. For each logic cell it sweeps pMOS L from 0.5 to 1.0 um (and 1.2 um for aoi21_1 and oai21_1), nMOS L from 0.15 to 0.5 um and one or two nMOS fingers on schematic netlists, and measures both ratios at tt and ss, a 50-sample mismatch run at each, the lowest supply at all five corners, and delay and leakage at 0.30 V. The rule picks the least area that can be drawn, meets the ratio rule at tt and ss and has no mismatch failure, and on a tie the lower all-corner supply. The chosen point and its neighbours are then drawn by the cells' own paint scripts, extracted and measured again, and the final choice applies the rule to the extracted figures.

| cell | sites before | sites after | area over kit, before / after | Ion,n / Ioff,p tt, ss | Ion,p / Ioff,n tt, ss | all-corner supply before / after (mV) | 0.30 V tt rise / fall before (ns) | after (ns) |
|---|---|---|---|---|---|---|---|---|
| rrsrc__inv_1 | 4 | 4 | 1.33 / 1.33 | 246, 2347 | 41751, 9303 | 345 / 345 | 1150 / 2851 | 1150 / 2851 |
| rrsrc__nand2_1 | 7 | 7 | 2.33 / 2.33 | 140, 1449 | 19531, 4122 | 360 / 360 | 1158 / 2498 | 1158 / 2499 |
| rrsrc__nor2_1 | 7 | 7 | 2.33 / 2.33 | 247, 2348 | 9691, 2058 | 345 / 345 | 1435 / 3053 | 1435 / 3054 |
| rrsrc__aoi21_1 | 10 | 11 | 2.50 / 2.75 | 191, 1842 | 3600, 751 | 360 / 345 | 1509 / 2801 | 1729 / 2841 |
| rrsrc__oai21_1 | 10 | 10 | 2.50 / 2.50 | 140, 1449 | 4678, 930 | 360 / 360 | 1490 / 2921 | 1486 / 2913 |

The starting sizes were already the least area for four cells. The schematic study would have given aoi21_1 9 sites at pMOS L 0.9 um and nand2_1 and oai21_1 two nMOS fingers, but a second finger of a series stack interleaves the inputs' gates, which one poly layer cannot join, and the drawn aoi21_1 at L 0.9 and 1.0 um each had a failing sample on the extracted netlist. The ratios are the signoff ratio bench on the files of commit 9e252f6; the delays are the kit comparison's point (1500 ns, 0.006 pF, A or A1 to Y) from `make kit_compare` at commits d0faf88 (before) and 9e252f6 (after). The study's columns and drawn points ran on a working tree at commit a6a683e with the study's code not yet committed, as its report says. Its drawn points were extracted with capacitance only and were not run again after the libraries moved to RC extraction; at the 0.30 V point the RC Liberty gives the same delays to four digits (`doc/kit_compare.md` before and after commit f9c0ab3).

## Characterisation

The characteriser in `char/` turns the netlist that `signoff extract` writes into Liberty at the four corners of the locked limits. Both signoff configurations extract with wire resistance and capacitance (`parasitics = "rc"`), so the Liberty files and signoff's re-simulation of them see the same RC netlists. Magic writes some wire resistors of a few milliohms, whose conductance rounds the solved supply current by about 0.1 pA, as much as a cell's whole leakage at 0.30 V; the characteriser's decks therefore use a copy of the netlist with every resistor below 1 ohm raised to 1 ohm (`char::floored`), which moves no delay by more than a femtosecond. Before that change, the rr12t nand2_1 and oai21_1 leakage in two states was 1.7 and 3.2 times signoff's own figure, and signoff's arcs check failed on them. One ngspice process runs in pipe mode per cell and corner, so the models of `libs.tech/combined` load once, with one thread and `.option gmin=1e-15`. Decks are filled from the templates in `char/templates/`.

Before any transient, the output level of every input state is taken from an operating point. A project cell that does not come within 10% of a rail is an error, and a kit cell that does not is reported as not functional at that corner. The same operating points give the leakage of each state. Then every arc is run over a 5 by 5 grid of input slew and output load, with a straight-ramp driver, delay at 50% and slew from 20% to 80%. The largest time step of a run is a tenth of the faster of the input ramp and the output edge (20% to 80%), and never more than a thousandth of the run window, which the settle allowance makes up to 700 times the fastest edge at 0.30 V. The output edge is known only after a run, so a run whose step is coarser than that runs again with a finer one. `tests/built/step.test` holds inv_2 of both libraries at tt_025C_0v30, 100 ns and 0.0005 pF to a second bench with a 0.2 ns step, within 5% or 2 ps, and halves the step at the fastest point of each corner, which must move the delay and transition by no more than 1% or 0.5 ps. A table without a `when` holds the slowest side-input state, found at the middle grid point. Energy is what the supply gives less leakage and, on a rising output, the load's CV2. Pin capacitance is input charge over swing at the middle slew and the lightest load.

| corner | input slews (ns) | loads (pF) |
|---|---|---|
| tt_025C_1v80 | 0.01 to 5 | 0.0005 to 0.04 |
| ss_100C_1v60 | 0.01 to 8 | 0.0005 to 0.04 |
| tt_025C_0v30 | 100 to 15000 | 0.0005 to 0.04 |
| ss_025C_0v30 | 300 to 70000 | 0.0005 to 0.04 |

At tt_025C_0v30 the slew grid reaches past the slowest output slew of both libraries (12.94 us, rr12t nor2_1 falling into 0.04 pF). At the other three corners the aoi21_1 rise transition into 0.04 pF, its max_capacitance, lies past the largest slew index in both libraries (up to 5.93 against 5 ns at tt_025C_1v80, 9.24 against 8 ns at ss_100C_1v60 and 84.7 against 70 us at ss_025C_0v30), as does rr12t oai21_1's at ss_025C_0v30 (71.1 us), so a cell that one of them drives at or near that load is timed by extrapolation. These figures are read from the Liberty files of e8a72bf (`make all`). The Liberty files are committed in `lib/`. The Verilog models in `verilog/rrsrc/` are generated from the tt_025C_1v80 Liberty by `char/verilog.tcl`, and each specify delay is the table entry at 0.2 ns and 0.006 pF that its comment names.

### Whole paths

signoff compares each Liberty table point with ngspice, and the built test `tests/built/path.test` checks that the tables time a real path as ngspice does. The chain of `paths/chain.tcl` has ten stages (inv_1, nand2_1 at A, nor2_1 at B, inv_1, aoi21_1 at A1, oai21_1 at A2, nand2_1 at B, nor2_1 at A, buf_2, inv_2), with every side input tied to its non-controlling level. The output pin of each stage and whether it inverts are taken from the cell functions in `char/cells.tcl`, so buf_2 passes its edge on at X and the other nine stages invert. A spare load sits on the outputs of stages 2 and 5, and buf_2 drives a fan-out of three (inv_2 of stage 10, a spare inv_2 and a spare nor2_1 at B). conb_1 has no input, so no path can pass through it. OpenSTA times the chain with the project's Liberty, and ngspice runs the same chain of extracted cells with the characteriser's ramp, 1000 ns at tt and 3000 ns at ss, into 0.005 pF. The path must agree within 5% and each stage within 10%. A stage past 10% passes only as a listed miss in `tests/cases/path_misses.txt`, and a listed stage that comes back within 10% fails, so the list stays true.

| corner, input edge | OpenSTA (ns) | ngspice (ns) | path error | worst stage |
|---|---|---|---|---|
| tt_025C_0v30, rise | 16228 | 16407 | -1.1% | nor2_1 (stage 3), -5.9% |
| tt_025C_0v30, fall | 15672 | 16137 | -2.9% | inv_2 (stage 10), -14.0% |
| ss_025C_0v30, rise | 83315 | 87552 | -4.8% | inv_2 (stage 10), -17.7% |
| ss_025C_0v30, fall | 89510 | 93243 | -4.0% | oai21_1 (stage 6), -13.2%, and inv_1 (stage 4), -13.0% |

These come from the two runs of `paths/run.tcl` that `make paths` makes, with the Liberty files of commit e8a72bf. The six stages past 10% are the listed misses:

- oai21_1 (stage 6) at tt fall, -10.1%, which came with the redrawn oai21_1 and was -8.7% before
- inv_2 (stage 10) at tt fall, -14.0%
- nor2_1 (stage 3) at ss rise, -16.3%
- inv_2 (stage 10) at ss rise, -17.7%
- inv_1 (stage 4) and oai21_1 (stage 6) at ss fall, -13.0% and -13.2%

Stages 1 to 7 see the same loads as in the eight-stage chain, and the errors of the four older misses are the same to 0.01 points. Stage 8 now drives buf_2 instead of the output load. The ss rise path moved from -4.0% to -4.8%, close to the 5% limit. Each older miss is a slow stage driven by an edge with a long tail, which the straight ramp of the tables does not have. We tried a driver shaped like a measured rrsrc__inv_1 output in a copy of the characteriser (the shape by `paths/wave.tcl`, the copy not kept). It brought the three stages within 10% but made others 12 to 19% slow at ss and both ss paths 7.7% and 8.0% slow, past the 5% limit, so the characteriser keeps the ramp.

The inv_2 misses have two causes. We ran inv_2 alone with the characteriser's ramp at OpenSTA's input slew and 0.005 pF (a scratch run, not kept). At ss rise it took 7150 ns against OpenSTA's 7110 ns, so the -17.7% comes from the shape of the buf_2 output edge rather than from the table, as for the older misses. That edge in the chain is 6240 ns from 20 to 80%, faster than OpenSTA's 6720 ns, so a wrong slew does not explain it. At tt fall it took 1196 ns against OpenSTA's 1075 ns, so the table alone is 10.1% fast there. The input slew of 2610 ns falls between the 1500 and 5000 ns rows, where the inv_2 rise delay bends too much for the table's linear interpolation.

The kit comparison in `doc/kit_compare.md` sets each cell beside the nearest sky130_fd_sc_hd cell. It is made by `make kit_compare`, outside CI. At the 0.30 V point (1500 ns, 0.006 pF, tt), from `make -j6 kit_compare` with the characteriser and Liberty files of commit e8a72bf:

| cell | area over kit | rise / fall delay (ns) | kit (ns) | energy (fJ) | kit (fJ) | leakage (pW) | kit (pW) |
|---|---|---|---|---|---|---|---|
| inv_2 | 2.33 (inv_2) | 933 / 2030 | 134677 / 15863 | 0.085 | 0.125 | 0.78 | 0.0055 |
| buf_2 | 2.75 (buf_2) | 3990 / 2538 | 228055 / 170350 | 0.42 | 0.34 | 1.18 | 0.0066 |
| conb_1 | 1.33 (conb_1) | no arc | no arc | | | | |
| fill_1 | 1.00 (fill_1) | no arc | no arc | | | | |

The kit's conb_1 ties its outputs through resistors and is compared on area only. The last six targets in the table below run outside CI too.

## Minimum supply

The Vdd,min tool in `vddmin/` sweeps nfet_01v8_lvt and pfet_01v8_lvt at the cells' drawn sizes over five process corners and three temperatures, extracts the subthreshold slope and gives Vdd,min by the equation of the reference paper (section 2) and by a direct solve of the same sweeps. At tt, 25 C the pfet_01v8_lvt sets the derived Vdd,min at 142.4 mV (L = 1.2 um; 142.3 mV at L = 1.0 um), so the low supply of 0.30 V has a margin of 157.6 mV. Every cell functions at 0.30 V at tt and ss. At all five corners the logic cells need 345 to 360 mV, with fs as the limit (inv_2 and buf_2 345 mV, as inv_1), and the tie conb_1 holds its levels down to 50 mV, the lowest supply searched. The study is `doc/vddmin.md`, with its figures in `doc/vddmin_report.md`, `doc/supply_report.md` and `doc/mc_report.md` (each report names its run: the sweeps at commit 9e252f6; the supply and the Monte Carlo on the working tree committed as 26d882c, where the supply search gave the first five cells the figures it gave at 05229a5 and 3f506db). The sweeps hold every device size that the cells draw.

`make mc` draws 100 local-mismatch samples (seeds 1 to 100) of every logic cell of both libraries at 0.30 V, 25 C, at tt and at ss. No sample of any cell fails the static level check; the worst level is 0.26% of the supply off its rail (rrsrc nand2_1 at tt). Beside that count, each cell's margin is the mean over the standard deviation of log10 of its worst-state Ion/Ioff ratio, measured from the ratio rule of 50:

| cell | rrsrc tt | rr12t tt | rrsrc ss | rr12t ss |
|---|---|---|---|---|
| inv_1 | 3.07 | 3.10 | 7.53 | 7.39 |
| nand2_1 | 2.67 | 2.85 | 8.20 | 8.33 |
| nor2_1 | 3.09 | 3.15 | 7.45 | 7.51 |
| aoi21_1 | 3.54 | 3.53 | 7.22 | 7.27 |
| oai21_1 | 2.50 | 2.50 | 8.22 | 7.72 |
| inv_2 | 4.52 | 3.81 | 10.76 | 9.18 |
| buf_2 | 4.16 | 4.00 | 9.78 | 9.45 |

The margins are in sigma, from `doc/mc_report.md` at commit 3f506db for the first five cells, and for inv_2 and buf_2 from `make mc` on the working tree committed as 26d882c, which gave the first five the same margins. W and L do not change in retargeting, but a seed draws other offsets in the two netlists, so the two libraries differ by up to 0.7 sigma (inv_2 at tt), about the spread of a margin estimated from 100 samples. inv_2 and buf_2 hold the design review's rule of 3 sigma at tt and ss in both libraries; buf_2 is measured at X, so the figure is that of its second stage. conb_1 has no ratio margin, since neither output has an off network against it; its outputs stay at their rails in every sample (0.00% of the supply off, tt and ss, both libraries). oai21_1 at tt has 1 (rrsrc) and 3 (rr12t) of 100 samples below the rule, which the sizing study's 50 samples did not show; the pending row `riserows:mc:oai21_1_ratio` holds it open.

## Target library

`retarget/` reads each built source .mag and writes the target paint script `cells/rr12t/NAME.tcl`, which is committed and built by Magic like a source script. It moves the nFET band up one 0.34 um track and the pFET band three, so the device bands move rigidly and the gaps grow, lands every pin on a 0.19 um li1 landing at a track crossing (x = 0.23 + 0.46 i, y = 0.17 + 0.34 j), and solves every rule of `tech/rules.tcl` at its kit value plus its layer's margin as longest paths on a constraint graph, in x and then in y, with transistor W and L fixed. Contacts are written cut by cut, and doubled where they fit (below). The target template in `tech/templates.tcl` has met1 rails of 0.48 um over 0.21 um li1 rails, which hold each 0.17 um rail mcon at the relaxed ct.4 of 0.02 um a side (design review R23), full-width LVTN bands that cross the rail edges, and no HVTP. The schematics `cdl/rr12t/` are the source CDL with the subcircuit renamed by `cdl/rename.tcl`, and the site is `lef/rr12t/rr12t_site.lef` (0.46 by 4.08 um). LEF, Liberty at the four corners of `signoff/rr12t.limits.toml`, Verilog and the ratio bench `benches/ratio_rr12t.sp` come from the same tools as for the source cells.

| cell | rrsrc sites, area (um2) | rr12t sites, area (um2) | area ratio | site added, and the rule that forced it |
|---|---|---|---|---|
| inv_1 | 4, 5.005 | 5, 9.384 | 1.88 | one, licon.5a |
| inv_2 | 7, 8.758 | 8, 15.014 | 1.71 | one, poly.2 |
| buf_2 | 11, 13.763 | 12, 22.522 | 1.64 | one, licon.5a |
| nand2_1 | 7, 8.758 | 7, 13.138 | 1.50 | none |
| nor2_1 | 7, 8.758 | 8, 15.014 | 1.71 | one, poly.2 |
| aoi21_1 | 11, 13.763 | 12, 22.522 | 1.64 | one, licon.11 |
| oai21_1 | 10, 12.512 | 10, 18.768 | 1.50 | none |
| conb_1 | 4, 5.005 | 5, 9.384 | 1.88 | one, licon.5a |
| tap_1 | 1, 1.251 | 1, 1.877 | 1.50 | none |
| fill_1 | 1, 1.251 | 1, 1.877 | 1.50 | none |

The height alone gives 1.5. The areas are the figures of `signoff run signoff/rr12t.toml` on the files of commit be69fa8, and for inv_2, buf_2, conb_1 and fill_1 on the working tree committed as 26d882c; the added sites and their rules are the retargeter's report (`build/rebuilt/retarget_report.txt`). fill_1 has no diffusion, so the retargeter moves only its rails and gives it the template's full-width LVTN bands, which carry its neighbours' bands across the site it fills. The tap has no LVTN band, as before. The retargeter's time is given under Any source cell.

`checks/source_target.tcl` extracts each source and target cell with Magic, without parasitics, and compares them in netgen with the kit's setup file. It reads netgen's report file and passes only on its line "Final result: Circuits match uniquely." with nothing after it but netgen's closing line, since netgen exits 0 on a mismatch and adds "Property errors were found." after that line when a size differs. Every cell matches. The tap has no devices, so for it the check compares the layers that each port's node carries in the two extractions. Two planted faults of `signoff/rr12t.toml` must fail it: A1 and B1 of rr12t__aoi21_1 swapped, and both cuts of inv_1's outer nFET source removed.

### Any source cell

The retargeter reads every layout that Magic writes: `flabel` and `rlabel` lines with or without the sticky flag, the GDS_FILE, GDS_START and GDS_END properties of a cell read from GDS, and properties it does not use, of any of the types `string`, `integer`, `double` and `dimension`. A garbled line stops it with the file and line, and a layer it cannot carry (a resistor, say) with the layer's name.

Dense cells often leave a pin without a free track crossing after the x compaction, or the margins meet an x cycle through the landings that the pins step holds in place. In both cases `retarget/widen.tcl` inserts one site at a line that the failing pin or the cycle's nodes name, and runs the pins and margins again. The line crosses no gate, cut, landing or bridge. Everything to its right moves one site, which keeps every landing on its track, and strips across it stretch, so W and L never change. For a pin, the first of the 40 lines nearest its strip that lets it land is taken. For a cycle, a gap between its objects is taken before a line through one of them. A cell takes at most three added sites (`most_added_sites`, given in the first line of the report). A y cycle, an x cycle of sizes alone and a fourth site stop the retargeter with the pin or the rules of the cycle, since a wider cell cannot help there. The pins step also accepts a landing just off its strip when the bridge closes the notch between them, and `retarget/joints.tcl` holds the overlap of two touching strips of one layer at the layer's width rule plus margin (design review R29).

The project's own cases in `tests/cases` are drawn legal in the source template (only the tap rules LU.2, LU.3 and nwell.4 in Magic's DRC) and run in `tests/built/retarget_cases.test` and `tests/built/joints.test`:

| case | what it holds | source sites | result |
|---|---|---|---|
| dense_nand3 | three inputs on poly contacts in one row between the device bands | 6 | 7 sites, site 4 added for pin C |
| pinched_nor2 | a VGND strip rising between two input pads whose landings hold them | 5 | 6 sites, site 2 added for an x cycle through pin B's landing and li.3 |
| joint_jog | an li1 jog of two touching rectangles and poly L-shapes | 3 | 4 sites (licon.5a), joints at 0.19 and 0.15 um |
| stacked_inv | two cuts stacked on an nFET source of W 0.59 um, with NSDM raised past the template's band to allow it | 4 | stops on a y cycle through lvtn.9 |
| crowded_nor4 | four input pads between the nFET contact strips | 8 | stops at pin D with three sites added |

Before this change the retargeter stopped on the first two with "pin C has no free track crossing" and "positive cycle in the pinched_nor2 x constraints", and on crowded_nor4 at pin A. The two that retarget, and joint_jog, give zero relaxed markers, match their sources and pass signoff's drc between rr12t taps. Without the joint edges (a planted patch in a copy of the retargeter) joint_jog's target has li.1 and poly.1a markers. The 35 dense outside layouts of the design review (R22) were not run here, since no kit layout may be an input.

No library cell added a site or changed width with this change, the 0.21 um li1 rails included, so the areas of the table above stand. The notch rule moved the output landing of inv_1, inv_2, buf_2 and oai21_1 next to its strip and shortened its bridge. The ten cells take 34.7 s in one tclsh process against 31.5 s before (`time tclsh retarget/retarget.tcl -out DIR build/mag/rrsrc/*.mag`, median of three runs each, at commit 43b8f67 and on the working tree committed as 0acfff9, with nothing else running).

### Growth from source to target

`make growth` writes `doc/growth_report.md` from the committed Liberty and LEF files of both libraries: area, A-to-Y delay (A to X for buf_2, A1 for aoi21_1 and oai21_1), switching energy, leakage and input capacitance of each pair at the kit comparison's points of the four corners (0.2 ns and 0.006 pF at 1.80 and 1.60 V, 1500 ns and 0.006 pF at 0.30 V). At tt_025C_0v30, from `make growth` with the Liberty and LEF files of commit e8a72bf:

| cell | area ratio | rise delay ratio | fall delay ratio | leakage ratio | energy ratio |
|---|---|---|---|---|---|
| inv_1 | 1.87 | 1.02 | 1.05 | 1.00 | 1.38 |
| inv_2 | 1.71 | 1.01 | 1.01 | 1.00 | 1.10 |
| buf_2 | 1.64 | 1.12 | 1.05 | 1.00 | 1.15 |
| nand2_1 | 1.50 | 1.03 | 1.05 | 1.00 | 1.42 |
| nor2_1 | 1.71 | 1.02 | 1.03 | 1.00 | 1.17 |
| aoi21_1 | 1.64 | 1.05 | 1.05 | 1.00 | 1.23 |
| oai21_1 | 1.50 | 1.07 | 1.10 | 1.00 | 1.40 |

inv_1, nor2_1 and aoi21_1 grow by more than 1.5 in area, each by the one site that a relaxed rule added (licon.5a, poly.2 and licon.11, in the table above), and so do inv_2 (1.71, poly.2), buf_2 (1.64, licon.5a) and conb_1 (1.87, licon.5a); no cell grows by more than 1.2 in delay at any corner, and the largest delay ratio is 1.14 (oai21_1 and buf_2 rise at ss_025C_0v30). The delay growth comes from the larger source and drain areas, dogbones included, and the longer wires. Extracted both ways, nand2_1 at tt_025C_0v30 owes all of its growth (30 ns rise, 130 ns fall) to capacitance, the larger source and drain areas included; its wire resistance adds less than the 0.02 ns that the results resolve, because the cells switch in microseconds at 0.30 V. At tt_025C_1v80 (0.2 ns, 0.006 pF) the growth is 18.9 ps rise and 5.8 ps fall, capacitance brings 21.9 and 6.9 ps of it, and wire resistance takes 3.0 and 1.1 ps off it: resistance adds 2.7% to the delay of the source cell and only 1.9% to that of the target, whose li1 is wider and whose contacts are doubled. The built test `tests/built/growth.test` simulates both extracted inv_1 netlists again in a bench of its own (`tests/cases/growth_bench.sp`) and holds the report's rise delay ratio and leakage ratio to it within 5%.

### Contact redundancy

The retargeter's contacts step (`retarget/contacts.tcl`) writes a second cut wherever the strips of both layers that a contact joins hold two at the relaxed spacing and enclosures. Where a source or drain strip is too narrow for two, it draws a dogbone: the diffusion is widened beyond the channel's edge, at the relaxed poly.4 from every poly shape so that the gates and their W and L stay as solved, with a neck of at least difftap.1 where the widening lies past the end of the gates' poly, and the second cut sits in the widening under an li1 patch of the first cut's net. Each candidate is checked against the relaxed rules that it can meet (cell edge, well and implant bands, poly, other diffusion, poly contacts, li1 of other nets, and the cuts' own rules), and a cut that no candidate fits stays single with the reason of the one that came furthest. On today's cells (the log of `make retarget`, build/log/retarget.log, at commit 13d1c58):

| cell | cuts doubled | of them by a dogbone | left single, with the retargeter's reason |
|---|---|---|---|
| inv_1 | 4 | 4 | 1: the poly contact, a pin landing |
| nand2_1 | 6 | 3 | 1: the pFET drain between the two gates, whose poly leaves a neck of 0.13 um, under difftap.1 |
| nor2_1 | 6 | 4 | 1: the nFET drain between the two gates, the same |
| aoi21_1 | 5 | 5 | 5: two pFET terminals between gates (the same), three poly contacts (two pin landings, one li1 strip) |
| oai21_1 | 5 | 5 | 5: the nFET and pFET terminals between gates (the same), three poly contacts (one pin landing, two li1 strips) |
| inv_2 | 5 | 4 | 2: the nFET and pFET Y terminals between two gates (the same) |
| buf_2 | 6 | 6 | 6: the two nFET terminals facing each other across the 0.27 um between the stages, whose dogbones would come within difftap.3 of the other stage's diffusion, the second stage's nFET and pFET X terminals between gates, and two poly contacts (a pin landing and an li1 strip) |
| conb_1 | 4 | 4 | 2: two poly contacts (a pin landing, and one whose second cut would come too near diffusion) |
| tap_1 | 0 | 0 | 1: the tap strip |
| fill_1 | 0 | 0 | 0: it has no contact of its own |

The rows of inv_2, buf_2, conb_1 and fill_1 are the log of `make retarget` on the working tree committed as 26d882c. No cell grew a site for a dogbone. `checks/redundancy.py` reads each target GDS, splits diffusion at the gates into terminals, counts the cuts of every terminal, tap, poly piece and li1 piece that reaches met1, and fails on a single cut whose strips would hold two. `doc/redundancy_report.md`, written by `make redundancy` on the working tree committed as 26d882c, lists every single with the reason the geometry gives: 28 in all (16 for the first six cells, as at commit 13d1c58, where there were 37 before the dogbones), 0 unconfirmed. It counts the met1 rail contacts of the tap and of fill_1 too, which the retargeter does not move; fill_1 has no device layer, so only those two are counted there. The no_doubling fault of `signoff/rr12t.toml` stops the doubling in a copy of the retargeter and must fail this check, and a built test removes one cut of a doubled contact and finds that source against target still matches. The dogbones cost the retargeter time: the first six cells took about 22 s in one tclsh process (`tclsh retarget/retarget.tcl -out DIR build/mag/rrsrc/*.mag`, measured once, with other jobs on the machine), and the ten cells of today took 60 s in `make retarget`, measured once the same way, mostly in the full search of the cuts that stay single.

### Relaxed rules

`drc/gen_relaxed.tcl` writes `drc/relaxed.drc`, a KLayout deck with one check per row of the rule table at its kit value plus its layer's margin (two-layer spacings as separations, one-direction enclosures as the kit writes them, and with every enclosure the part of an inner shape that lies outside its outer layer and, for an all-round enclosure, an inner edge on the outer edge, neither of which an enclosing check sees), and `drc/relaxed.py` runs it on a GDS and fails on any marker, a missing report or a deck that KLayout refuses. Every rr12t cell gives zero markers in `tests/built/relaxed.test`. The same deck on the source cells counts what the retargeter changed, and gates nothing:

| rrsrc cell | markers | most frequent rules |
|---|---|---|
| inv_1 | 54 | ct.4 16, li.1 7, lvtn.4b 7 |
| nand2_1 | 81 | ct.4 28, li.1 12, lvtn.4b 10 |
| nor2_1 | 91 | ct.4 28, li.1 11, lvtn.4b 10 |
| aoi21_1 | 133 | ct.4 44, li.1 25, lvtn.4b 17 |
| oai21_1 | 128 | ct.4 40, li.1 25, lvtn.4b 12 |
| tap_1 | 15 | li.1 6, ct.4 2, li.5 2 |
| inv_2 | 86 | ct.4 28, li.1 11, lvtn.4b 10 |
| buf_2 | 145 | ct.4 44, li.1 17, lvtn.4b 17 |
| conb_1 | 72 | ct.4 16, li.1 10, lvtn.4b 8 |
| fill_1 | 7 | ct.4 4, li.1 2, nwell.1 1 |

The counts come from `tests/built/relaxed.test` on the working tree committed as 0acfff9, with the rows ct.4 and licon.9 (design review R23 and R30) and the outside parts and shared edges of the enclosure checks; the test prints them in every CI run. ct.4 is now the most frequent, because every 0.17 um source rail mcon shares its top and bottom edges with the 0.17 um li1 rail. Two cases hold the deck to its values: two licon cuts 0.185 um apart, one grid step under the relaxed licon.2 of 0.19 um, fail it while signoff's drc (the kit's deck and Magic's full rules) passes them, and at 0.19 um they pass. licon.2 is chosen because it decides contact doubling: a doubled contact written back at the kit's 0.17 um pitch, or a wrong licon margin, passes every other check. The failing case is a fault of `signoff/rr12t.toml`. Two rows came with design review R23 and R30, each with the same pair of cases. ct.4 is an enclosure of mcon by li1 at kit 0 plus the li1 margin: li1 0.015 um past an mcon fails the deck and passes signoff's drc, 0.020 um passes, and an mcon with an edge on its li1's edge or 0.005 um out of it fails. licon.9 holds a poly contact 0.235 um plus the licon margin from p-diffusion, as Magic checks licon.9 with psdm.5a: 0.250 um fails the deck and passes signoff's drc, and 0.255 um passes. The contacts step keeps both rules when it doubles a cut or draws a dogbone.

## Routed blocks

### src_block

`block/src_block/src_block.v` is a structural netlist of an eight-bit counter with an equality compare against an input value. The count is held in eight of the kit's dfbbp_1 flip-flops, whose set inputs are tied high by rrsrc__conb_1 and whose reset comes through rrsrc__buf_2 (a fan-out of eight). The increment is a ripple carry of rrsrc__nand2_1 and rrsrc__inv_2, with the kit's xor2_1 for each sum bit because no rrsrc cell gives an XOR. The compare is written with the first five rrsrc logic cells (an AOI21 with a NOR2 gives the difference of each low bit, an OAI21 with a NAND2 and an inverter that of each high bit, and a NOR2 and NAND2 tree gives the match), so rrsrc cells sit beside kit cells in routed rows.

OpenROAD-flow-scripts places and routes it on the sky130hd platform with the rrsrc LEF, GDS and tt_025C_1v80 Liberty added. The netlist is given as the synthesised netlist (`SYNTH_NETLIST_FILES`), so Yosys never runs on it. `block/src_block/config.mk` puts the kit's inverters, buffers, NAND2, NOR2, A21OI, O21AI and conb_1 on the don't-use list, and names rrsrc__tap_1 as the tap cell, rrsrc__fill_1 as the only filler and rrsrc__conb_1 as the tie cell. It overrides the platform's own settings of these, so no platform file changes. `OR_SEED` is fixed and `NUM_CORES` comes from `nproc`.

The flow removes buffers, and instances whose outputs reach no port, from a netlist it may edit (design review R25). We therefore keep the netlist as given, with hooks in `block/hooks/` that counter_cmp shares:

- Every instance and net is set dont_touch before floorplan (`keep_netlist.tcl`), and timing-driven placement and port buffering are off (`GPL_TIMING_DRIVEN = 0`, `DONT_BUFFER_PORTS = 1`).
- Clock tree synthesis skips clk (`keep_clock.tcl`), so the flip-flops are clocked straight from the port. CTS would otherwise rewire the dont_touch flip-flops and stop with ODB-0370.
- The power grid step releases the instances and marks them again afterwards (`pdn_release.tcl`, `pdn_keep.tcl`), because `global_connect` skips dont_touch instances (ODB-0383) and would leave their supply pins open.

After the flow, `block/check_block.tcl` reads the final database and fails the build unless every rrsrc row cell is placed, every supply pin is on a supply net of its own kind, and the final instances, masters and pin connections are those of the given netlist. Instances are matched by name and nets by the set of pins and ports they join, since the flow may rename a net. Tap and fill cells that the flow adds are listed apart, and any other added, missing or changed instance or connection fails. An Icarus simulation of the final netlist with the cells' Verilog models (`block/tb_counter.v`, shared with counter_cmp) then counts through a full wrap, a hold of four cycles and a reset in mid-count, and checks the count and the compare output at every cycle.

| figure | value |
|---|---|
| instances, with taps and fill | 1045 (59 of the given netlist) |
| rrsrc instances | 4 inv_1, 7 inv_2, 1 buf_2, 13 nand2_1, 9 nor2_1, 4 aoi21_1, 4 oai21_1, 1 conb_1, 27 tap_1, 959 fill_1 |
| kit instances | 8 dfbbp_1, 8 xor2_1 |
| core area | 1961.9 um2 |
| cell area without fill, and utilisation | 762 um2, 39% |
| worst setup slack at 10 ns, tt_025C_1v80 | +0.62 ns |
| rrsrc cells that share an edge with a kit cell | 27 of 1029 |
| rrsrc logic cells (not tap or fill) that share an edge with a kit cell | 7 of 43 |

The figures come from `make block` on the working tree committed as 26d882c, read from `build/block/cell_report.txt` and the flow's final report (`6_report.json`). The block has no kit tap, fill or decap cell, so the former count beside kit logic cells equals the first count and is left out.

### counter_cmp

counter_cmp is the routed block of the target library, and it is built from rr12t cells only. It is an eight-bit synchronous counter with enable and synchronous reset, and an equality compare of the count with an eight-bit input. `block/counter_cmp/make_netlist.tcl` writes its structural netlist `block/counter_cmp/counter_cmp.v`, and a unit test holds the committed file to the generator's output.

| port | direction | function |
|---|---|---|
| clk | input | the count advances on its rising edge |
| rst_n | input | synchronous reset, active low |
| en | input | count enable, active high |
| target[7:0] | input | the value that the count is compared with |
| count[7:0] | output | the count, through a buf_2 each |
| match | output | high while count equals target, through an inv_2 |

The library has no flip-flop, so each bit is a master-slave pair of latches, each latch four rr12t__nand2_1 (a gated set-reset latch). The master is open while clk is low and the slave while clk is high. A cross-coupled pair of NOR2 makes the two phases, and each NOR waits for the other phase to fall at the far end of its buf_2 drivers, so the two latches of a bit are never open at once. The next state of a bit is the XOR of the count bit and its carry (a NOR2 and an AOI21), gated by rst_n in a NAND2 whose inverse is the master's second input. The carry is a ripple of NAND2 and inverter pairs. The compare is an OAI21 over the NAND2 of each bit pair, then a tree of NAND2, NOR2 and NAND2 and a final inv_2. A conb_1 ties the inputs of a spare NAND2 and a spare NOR2, which are left for a metal-only fix.

| cell | instances |
|---|---|
| rr12t__nand2_1 | 93 |
| rr12t__inv_1 | 16 |
| rr12t__nor2_1 | 13 |
| rr12t__buf_2 | 12 |
| rr12t__aoi21_1 | 8 |
| rr12t__oai21_1 | 8 |
| rr12t__inv_2 | 1 |
| rr12t__conb_1 | 1 |
| rr12t__tap_1, placed by the flow | 50 |
| rr12t__fill_1, placed by the flow | 1860 |

`block/platform.tcl` writes the flow's platform folder into `build/counter_cmp/platform` from the installed sky130hd platform, and nothing under `$FLOW_HOME` changes. The folder holds the kit's technology LEF with the rr12t site added, one LEF of the rr12t cells, their GDS and the tt_025C_0v30 Liberty, and no kit cell. Its tracks put li1 and met1 on the rr12t grid (horizontal at 0.34 um from 0.17 um, vertical at 0.46 um from 0.23 um) and keep the kit's tracks on met2 to met5. The power grid is the kit's, with 0.48 um met1 follow-pins on the rails and met4 and met5 straps. rr12t__tap_1 is placed every 14 um, rr12t__fill_1 is the only filler, rr12t__buf_2 is the buffer and rr12t__conb_1 the tie cell. The script stops, naming what is missing, when `$FLOW_HOME` has no sky130hd platform or a named rr12t view is missing.

The flow takes the netlist as given, with the hooks and settings of src_block (dont_touch before floorplan, `GPL_TIMING_DRIVEN = 0`, `DONT_BUFFER_PORTS = 1`, the power grid hooks). `OR_SEED` is fixed and `NUM_CORES` comes from `nproc`. After the flow, `block/check_block.tcl` compares the final instances and connections with the netlist as it does for src_block, and refuses any master outside rr12t. The Icarus testbench then runs the final netlist with the rr12t Verilog models.

`block/counter_cmp/constraint.sdc` sets a virtual clock of 500 us, because the latches have no clock pin and OpenROAD's clock tree step crashes on a clock that reaches no flip-flop (design review R16). Every port has an input or output delay of 20% of the period, inputs ramp over 0.6% of the period from 20 to 80% and outputs carry 5 fF, as in the ngspice bench below. A false path through the slave's data inputs says that the slave takes the master's outputs only while the master is closed. A path delay of one period from clk to the master's inputs times the next state, which OpenSTA accepts although it warns that these pins are not endpoints (STA-1551). `block/counter_cmp/sta.tcl` extracts the routed wires with OpenRCX and times the block with the rr12t Liberty of each corner.

OpenSTA breaks the loops of the latches and of the phase generator by disabling arcs of its own choice. `report_disabled_edges` lists these, the same at both corners:

| arc disabled for a loop | instances |
|---|---|
| master_hold_n_* B to Y (the master's inverted output from its true output) | 8 |
| slave_hold_* B to Y (the count bit falling through the slave's inverted output) | 8 |
| sum_gate_1 to sum_gate_7 A1 to Y and B1 to Y (the count bit and its XOR into the sum) | 7 each |
| reset_gate_0 A to Y (the sum of bit 0 into its reset gate) | 1 |
| phase_slave_gate B to Y (the slave phase rising after the master phase falls) | 1 |

These arcs are in real paths, so the slack below is not a full timing of the block. No path to a falling count bit is timed, and the clock to the slave phase is timed through clk_n instead of through the master phase. OpenSTA also times the closing edge of each latch through to its output, which does not change it, so some timed paths are pessimistic. The ngspice run of the extracted block is therefore the timing proof at this period. At ss_025C_0v30 the next state of bit 7 takes 256 us from clk by OpenSTA. At a period of 250 us the extracted block of commit 7dbc129 failed 4 of 26 cycles at ss in ngspice (at cycle 20 the count read 0x17 for 0x0f), so the period is 500 us, where every cycle passes at both corners.

| figure | value |
|---|---|
| instances, with taps and fill | 2062 (152 of the given netlist) |
| core area, die area | 5776.8 um2, 6583.7 um2 |
| cell area without fill, and utilisation | 2285.9 um2, 39.6% |
| wire length after detailed routing | 1978 um, 0 violations |
| worst setup slack at 500 us, tt_025C_0v30 | +272.3 us |
| worst setup slack at 500 us, ss_025C_0v30 | +143.6 us (the next state of bit 7) |
| flow run time, all stages | 24 s on 2 cores (the flow's own sum of its steps) |

The figures come from `make test` in a clean clone of commit 2c1950d on 2 cores (the CI run below), read from `build/counter_cmp/cell_report.txt`, the flow's final report, `build/counter_cmp/sta_tt_025C_0v30.txt` and `build/counter_cmp/sta_ss_025C_0v30.txt`.

#### After extraction at 0.30 V

`block/counter_cmp/extract.tcl` flattens the routed GDS in Magic and extracts it with capacitance and coupling (710 devices, 22 ports). Wire resistance is left out, because the growth report finds no delay from it at 0.30 V and its nodes would slow a transient of milliseconds. `block/counter_cmp/bench.tcl` runs the netlist in ngspice with one thread at 0.30 V with ideal supplies and ramped inputs, and 5 fF on every output. It runs 28 cycles of 500 us (two reset cycles first, since the latches power up unknown, then 26 checked cycles), with three cycles of en low, a reset in mid-count, ten matches and four targets one bit off the count. Late in each cycle (at 90% of the period) every count bit and match is sampled, and a level below 10% of the supply reads 0, above 90% reads 1, and anything between fails. The run is bounded by 20,000 time points (`stop after`), and a run that stops short, a missing sample or a garbled line fails.

| corner | command | cycles checked, failed | time points | wall time on one core |
|---|---|---|---|---|
| tt_025C_0v30 | `tests/built/counter_spice.test` in CI, or `make counter_cmp_spice` | 26, 0 | 5141 | 320 s |
| ss_025C_0v30 | `make counter_cmp_spice_ss`, outside CI | 26, 0 | 3621 | 134 s (137 s with the extraction) |

The tt row is the 2-core CI run of commit 2c1950d, and the ss row `taskset -c 3 make counter_cmp_spice_ss` in the 6-core clone of the same commit after its `.ci/run`, with other jobs on the machine. The count reaches 0x11 only, so count bits 5 to 7 are checked at 0 and never change in the extracted run, and the long carry into them is timed only by OpenSTA. A full wrap would take about 260 cycles, some 50 minutes at tt, and is left to the Icarus run. The built test also plants a fault: a copy of the netlist with count[1] and count[2] swapped must fail the bench.

The bench also measures the rising clk to the rising count[0] of cycle 3 (from half the supply to half the supply), and `tests/built/counter_spice.test` sets it beside OpenSTA's figure for the same edges. They do not agree: in the runs of the table above, ngspice gave 32.5 us at tt and 180.2 us at ss, where OpenSTA gives 17.5 and 100.7 us, 46% and 44% short (the tt bench in the 6-core CI run of the same commit gave 33.5 us; its extraction lists the capacitors in another order, and the cause of the 3% was not traced). OpenSTA times this path through clk_n, because it cut the arc through which the slave phase really rises after the master phase falls. That accounts for part of the gap; the rest has not been traced. The figure stays a listed miss (`tests/cases/counter_sta_misses.txt`, pending row `riserows:block:counter_cmp_sta`), and the test fails if it comes back within 20%.

## Commands

| command | what it does |
|---|---|
| `make` | paints every cell into `build/mag/`, writes its LEF and GDS, characterises it, writes Liberty and Verilog into `build/` and routes src_block and counter_cmp |
| `make test` | runs the unit tests, rebuilds everything from source and routes both blocks, runs the cross-check tests, runs `signoff run` whole on `signoff/rrsrc.toml` and `signoff/rr12t.toml` and prints the pending list |
| `make block` | routes src_block and counter_cmp and runs their cell checks and gate-level simulations, and OpenSTA on counter_cmp |
| `make counter_cmp` | routes counter_cmp alone, with its cell check, gate-level simulation and OpenSTA at tt_025C_0v30 and ss_025C_0v30 |
| `make counter_cmp_spice` | extracts the routed counter_cmp and runs it in ngspice at tt_025C_0v30 |
| `make counter_cmp_spice_ss` | the same at ss_025C_0v30, outside CI |
| `make kit_compare` | characterises the kit cells and rewrites `doc/kit_compare.md` |
| `make vddmin` | runs the device sweeps and rewrites `doc/vddmin_report.md` |
| `make supply` | finds the lowest functional supply of each cell and corner and rewrites `doc/supply_report.md` |
| `make mc` | runs the mismatch Monte Carlo of both libraries at 0.30 V, tt and ss (100 samples per cell, seeds from 1) and rewrites `doc/mc_report.md` |
| `make growth` | extracts one cell pair with capacitance only, characterises it and rewrites `doc/growth_report.md` from the committed Liberty and LEF files |
| `make retarget` | writes the target scripts and schematics from the built source cells into `build/rebuilt/`, where the rebuilt check compares them with the committed ones |
| `make source_target` | builds the target cells and compares each with its source in netgen |
| `make relaxed` | runs the relaxed-rule deck on every rr12t cell |
| `make redundancy` | runs the contact-redundancy check on every rr12t cell and rewrites `doc/redundancy_report.md` |
| `make sizing` | runs the sizing study and rewrites `doc/sizing_report.md` (about an hour on 8 cores) |
| `make paths` | times the whole-path chain in OpenSTA and ngspice at 0.30 V and prints both |

`.ci/run` installs the Debian packages it uses and calls `make test`. Both test runs end with a line `N passed, N failed`, and `make test` ends with their sum.

## Sign-off

The project needs the `signoff` command, which is installed on the machine with Magic, Netgen, ngspice and KLayout, and the sky130A kit under `PDK_ROOT`. It is configured by `signoff/rrsrc.toml`, which includes the locked limits `signoff/rrsrc.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

`signoff/rr12t.toml` configures the target library the same way, with the locked `signoff/rr12t.limits.toml`, and names the routed counter_cmp in `[routed]`. Its run ends in SIGNOFF PASS: every check passes, the routed check finds every rr12t cell in counter_cmp with no DRC violation in Magic or the kit's KLayout deck and 710 devices matched in LVS, and the faults check catches all four planted faults (two for the source against target check, one for the relaxed deck and one for the redundancy check).

The rrsrc run signs off the ten rrsrc cells: the drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, routed, spec, lock and rebuilt checks pass, and goals and faults have nothing to judge yet. The project as a whole is not released, because `signoff/pending` still lists every cell, row and fault of the specification that is not built yet. CI prints that list.

The ratio bench, `benches/ratio.sp`, holds every cell to the ratio rule of the specification at tt_025C_0v30 and ss_025C_0v30. It is generated by `benches/ratio_deck.tcl` from the cell table of the characteriser. Each input state of each cell is instantiated twice, with the output held at the supply and at ground, so the operating point gives the on-current of one network and the off-current of the other, each with the full supply across it. The bench prints `low_level_min` (the worst Ion,n / Ioff,p) and `high_level_min` (the worst Ion,p / Ioff,n) over the library. conb_1 is left out of it, because neither of its outputs has an off network to hold a ratio against (the only path that opposes each output is a gate); signoff's logic check holds its levels at all four corners, and `make mc` in every mismatch sample at 0.30 V. buf_2 is measured at X, so the bench sees its second stage; its first stage is inv_1's circuit and is not measured inside buf_2.

signoff's abutment check places cells only in rows that share rails. Where a row's VPWR edge has no row beyond, or a row ends one empty site past a cell, `tests/built/rowedge.test` stands in: `drc/row_edge.py` sets every rrsrc cell, and the kit's inv_1 as control, between two copies of each of six kit cells (a21oi_1, o21ai_0, xor2_1, mux2_1, dfrtp_1, conb_1) in every mirror, and `drc/kit_deck.py` runs the kit's KLayout deck on the rows and fails on any marker, a missing deck or an unreadable report. The pending row `riserows:abutment:row_edge` keeps this open against signoff.

The logic check runs each input vector for 20 us (`step_ns = 20000`), because the cells take microseconds to switch at 0.30 V.

## CI stage times

| stage | 2 cores at df8696d | 2 cores at a44b14f | 2 cores at 2c1950d | 2 cores at 26d882c | 2 cores at abf43c6 | 2 cores at e068ffa | budget on 2 cores |
|---|---|---|---|---|---|---|---|
| unit tests | 28 s | 26 s | 31 s | 32 s | 21 s | 8 s | 1 min |
| paint and retarget both libraries, LEF, GDS, extraction, characterisation of 2 libraries at 4 corners, and the routed blocks (src_block only before 2c1950d) | 755 s | 569 s | 652 s | 775 s | 544 s | 450 s | 2 min for cells and LEF, 15 min for characterisation, 8 min for both blocks |
| cross-check tests (ngspice benches, the blocks' testbenches and netlist checks, the extracted counter_cmp in ngspice from 2c1950d, row-edge, relaxed-rule, redundancy, whole-path and growth tests, source against target, sizing hand check, and from a44b14f the retargeter's own cases) | 725 s | 675 s | 802 s | 445 s | 353 s | 225 s | 3 min for own checks |
| signoff runs of both libraries | 129 s | 142 s | 177 s | 161 s | 122 s | 119 s | 25 min |
| whole `make test` | 1637 s | 1412 s | 1662 s | 1413 s | 1040 s | 802 s | 60 min |

The df8696d and a44b14f columns were measured by `taskset -c 0,1 .ci/run` in a clean clone with nothing else running on the machine, so they are not to be compared one for one with the older columns, which ran beside other jobs. At df8696d the characteriser bounds its step by the edges of each point, and the build stage took 755 s against 569 s at a44b14f. The own checks at df8696d add `tests/built/step.test`. The a44b14f own checks add the retargeter's drawn cases (the dense cells, the joint case with its planted patch, the sticky and GDS-read cells, and the ct.4 and licon.9 cases), and they stay past their budget. On 8 cores `.ci/run` of 15cdabf took 34 s, 232 s, 770 s and 48 s. The 2c1950d, 26d882c and abf43c6 columns were measured by `taskset -c 0,1 make test` in a clean clone of each commit (at 2c1950d and 26d882c through `.ci/run`), while other jobs ran on the machine's other cores (`.ci/run` of the same commit on the other six). At 2c1950d the whole run is the sum of its four stages. Its own checks hold the extracted counter_cmp bench, 320 s of the 802 s on one core, and the short run of its planted fault. The 26d882c run holds ten cells per library, eight of them characterised; the build stage has no split by step, so its 775 s is measured against the sum of the three budgets (25 min). Since e068ffa the build stage has taken on the retargeter's dogbone search (about 22 s when timed on its own) and RC extraction, and the own checks are past their 3-minute budget by almost three minutes (pending row `riserows:ci:own_checks_time`). The characterisation times per cell below are those of the df8696d run.

| cell | tt_025C_1v80 | ss_100C_1v60 | tt_025C_0v30 | ss_025C_0v30 |
|---|---|---|---|---|
| rrsrc__inv_1 | 9.2 s | 15.6 s | 10.6 s | 10.3 s |
| rrsrc__nand2_1 | 14.3 s | 16.7 s | 15.2 s | 16.4 s |
| rrsrc__nor2_1 | 20.9 s | 23.9 s | 19.8 s | 23.7 s |
| rrsrc__aoi21_1 | 31.4 s | 34.9 s | 27.0 s | 30.4 s |
| rrsrc__oai21_1 | 31.2 s | 36.2 s | 28.1 s | 45.6 s |
| rrsrc__inv_2 | 13.1 s | 16.6 s | 17.0 s | 17.1 s |
| rrsrc__buf_2 | 19.1 s | 20.5 s | 19.8 s | 17.4 s |
| rrsrc__conb_1 | 6.3 s | 6.2 s | 5.5 s | 8.3 s |
| rr12t__inv_1 | 11.5 s | 12.4 s | 10.1 s | 10.2 s |
| rr12t__nand2_1 | 15.7 s | 16.4 s | 16.2 s | 14.3 s |
| rr12t__nor2_1 | 19.1 s | 25.2 s | 19.2 s | 18.0 s |
| rr12t__aoi21_1 | 29.2 s | 40.7 s | 34.7 s | 30.0 s |
| rr12t__oai21_1 | 25.9 s | 38.5 s | 40.1 s | 30.8 s |
| rr12t__inv_2 | 12.3 s | 15.4 s | 16.3 s | 13.4 s |
| rr12t__buf_2 | 15.5 s | 19.2 s | 17.4 s | 16.7 s |
| rr12t__conb_1 | 6.1 s | 6.2 s | 6.8 s | 8.1 s |

Each characterisation time is one ngspice process, of which loading the models takes several seconds; the 64 of today run two at a time. The whole run stays inside its hour. On 8 cores the stages of `.ci/run` at abf43c6 took 20 s, 210 s, 389 s and 49 s, with other jobs on the machine; at 26d882c, on six cores (`taskset -c 2-7`) beside the 2-core run, they took 34 s, 330 s, 459 s and 69 s.

## Repository

| folder | content |
|---|---|
| tech/ | template table and rule table |
| magic/ | paint helpers, drawing limits and the Magic drivers |
| cells/rrsrc/ | paint scripts of the source cells |
| cells/rr12t/ | target paint scripts, written by the retargeter |
| cdl/ | schematics of both libraries and the renaming script |
| retarget/ | the retargeter |
| checks/ | the source against target check |
| char/ | characteriser, Liberty and Verilog writers, kit comparison |
| lib/ | committed Liberty files |
| verilog/ | Verilog models generated from Liberty |
| lef/ | committed LEF views of both libraries, and the rr12t site |
| drc/ | the row-edge arrangement of rrsrc and kit cells, the kit deck's runner, and the relaxed-rule deck with its generator and runner |
| paths/ | the whole-path chain, its OpenSTA and ngspice runs and their comparison |
| sizing/ | the sizing study: candidate netlists, benches, drawn points and the choice |
| signoff/ | signoff configuration, locked limits and the pending list |
| benches/ | the ratio bench and its generator |
| block/ | the routed src_block and counter_cmp, the platform script, the block check and the shared gate-level testbench |
| vddmin/ | the Vdd,min tool, the lowest-supply search and the Monte Carlo |
| tests/ | unit tests, cross-check tests and test cases |
| doc/ | design review table, kit comparison and the minimum-supply study |
