# riserows

riserows is a SKY130 standard-cell library for always-on logic that runs near threshold. We draw the cells in a compact 2.72 um source template (`rrsrc`) that abuts sky130_fd_sc_hd in the same rows. A Magic Tcl retargeter will later move them into a taller 4.08 um, 12-track template (`rr12t`) with relaxed rules and redundant contacts, for better yield on a shuttle.

Every cell is built only from nfet_01v8_lvt and pfet_01v8_lvt. In SKY130 the nfet_01v8_lvt is the weak device near threshold and the pfet_01v8_lvt is the leaky one, so the pull-down of the inverter and of each NOR branch is two stacked nMOS, and every pMOS is drawn at L = 1.0 um to cut its off-current. The NAND keeps a standard series pull-down with an up-sized pMOS. Cells are checked at 1.8 V and at a 0.30 V low supply.

## Cells

Each source cell is a Magic Tcl paint script in `cells/rrsrc/`, built on the helpers in `magic/paint.tcl`, which read the template table `tech/templates.tcl` and refuse any drawing past the template's limits. The schematics in `cdl/rrsrc/` are written by hand, apart from the layout. The LEF views in `lef/rrsrc/` are written by Magic's `lef write` and are compared with the rebuilt ones on every run.

| cell | function | devices | width (sites) | area (um2) | nearest kit cell | kit area (um2) |
|---|---|---|---|---|---|---|
| rrsrc__inv_1 | Y = !A | 2 stacked nMOS W 0.52 L 0.40, pMOS W 0.42 L 1.0 | 4 | 5.005 | sky130_fd_sc_hd__inv_1 | 3.754 |
| rrsrc__nand2_1 | Y = !(A & B) | series nMOS W 0.52 L 0.50, parallel pMOS W 0.42 L 1.0 | 7 | 8.758 | sky130_fd_sc_hd__nand2_1 | 3.754 |
| rrsrc__nor2_1 | Y = !(A \| B) | 2 branches of 2 stacked nMOS W 0.52 L 0.40, series pMOS W 0.42 L 1.0 | 7 | 8.758 | sky130_fd_sc_hd__nor2_1 | 3.754 |
| rrsrc__tap_1 | ties the well to VPWR and the substrate to VGND | none | 1 | 1.251 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.251 |

The areas are the figures of `signoff run signoff/rrsrc.toml` at commit 4a98c4e. The kit areas are the sizes in the kit's LEF.

Pins are on li1 (A, B, Y) with VPWR and VGND on the met1 rails, and VPB and VNB as well and substrate labels. The site is the kit's unithd. Every rrsrc cell carries a full-width HVTP strip across its VPWR edge, so the HVTP bands of kit neighbours always join, and its pFET diffusion stays at least 0.36 um below that strip.

## Commands

| command | what it does |
|---|---|
| `make` | paints every cell into `build/mag/` and writes its LEF into `build/lef/` |
| `make test` | runs the unit tests, rebuilds every cell from source, runs `signoff run signoff/rrsrc.toml` whole and prints the pending list |

`.ci/run` installs the Debian packages it uses and calls `make test`. The unit tests end with a line `N passed, N failed`.

## Sign-off

The project needs the `signoff` command, which is installed on the machine with Magic, Netgen, ngspice and KLayout, and the sky130A kit under `PDK_ROOT`. It is configured by `signoff/rrsrc.toml`, which includes the locked limits `signoff/rrsrc.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Today the run ends in SIGNOFF OPEN. The drc, abutment, lvs, pex, lef, original, logic, lock and rebuilt checks pass for all four cells. The routed check waits for the src_block, the liberty and arcs checks wait for the characteriser, and the two ratio rows of the specification wait for the ratio bench. These, and every cell, row and fault of the specification not built yet, are listed in `signoff/pending`, which CI prints.

The logic check runs each input vector for 20 us (`step_ns = 20000`), because the cells take microseconds to switch at 0.30 V and the default step of 6 ns would judge an output that has not moved yet.

## CI stage times

| stage | 8 cores | 2 cores | budget on 2 cores |
|---|---|---|---|
| unit tests | 0 s | 0 s | 1 min |
| paint all cells and write LEF | 1 s | 3 s | 2 min |
| signoff run | 14 s | 19 s | 25 min |
| whole `.ci/run`, with the Debian packages | 21 s | | 60 min |

Measured at commit 517b3d9 in a clean clone: `CI=true HOME=$(mktemp -d) bash .ci/run` on 8 cores, and `taskset -c 0,1 make test` for 2 cores.

## Repository

| folder | content |
|---|---|
| tech/ | template table and rule table |
| magic/ | paint helpers, drawing limits and the Magic drivers |
| cells/rrsrc/ | paint scripts of the source cells |
| cdl/rrsrc/ | schematics |
| verilog/rrsrc/ | functional Verilog models |
| lef/rrsrc/ | committed LEF views |
| signoff/ | signoff configuration, locked limits and the pending list |
| tests/ | unit tests and test cases |
| doc/ | design review table |
