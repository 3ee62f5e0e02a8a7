Design review findings
======================

Each of the twelve findings in *Design review of the architecture* changed
the plan, and this table records how we cover each one. R13 was found later,
by the signoff abutment check on the first cells, and changed the source
template. R14 was found while building the Vdd,min tool. R15 came from a row
of mixed cells placed as a new user would, and changed the source template
again. R16 to R20 are the second round of *Design review of the
architecture*, for the target library, and R24 to R26 are from its third
round, for the cells that a routed block needs. R28 was found by signoff's
abutment check on the first retargeted buf_2, and R31 by the Monte Carlo at
fresh seeds after the drive, tie and fill cells. R22 and R23 are of the third
round too, from dense layouts drawn outside the project, and R29 and R30
came with conb_1 in the fourth round, from Magic's DRC of its target. The first release holds
rrsrc__inv_1, rrsrc__nand2_1, rrsrc__nor2_1, rrsrc__aoi21_1, rrsrc__oai21_1
and rrsrc__tap_1. In CI,
``make test`` runs the Tcl unit tests and the signoff run of
``signoff/rrsrc.toml``, whose checks are DRC, abutment with the kit's
neighbours in every flip, LVS, PEX, LEF, original, logic, liberty, arcs,
routed, spec, lock and rebuilt. Where a
part is not built yet, its row says so. Such a part stays open in the pending
list, which CI prints on every run.

The figures in the last column come from these runs. The ratios of R6 are
the spec figures of ``signoff run signoff/rrsrc.toml`` in the clean-clone run
of ``.ci/run`` at commit 285a3b0, and the currents of R12 come from
``make vddmin`` at commit d034824. The kit levels of R7, the characteriser
comparison of R14 and the default-abstol slope of R14 come from one-off
ngspice runs at commits 4a98c4e to 0ee75dc whose decks were not kept; they
are not repeated in CI. The marker counts of R15 come from
``tests/built/rowedge.test`` as it stands, run once on a work tree of commit
e15d008, before the change, and in every CI run after it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An nFET painted 0.15 um above the rail, so that LVTN merges across it,
       sits 0.16 um from the LVTN of a flipped cell (lvtn.2 needs 0.38 um).
       Two such cells offset by one site leave 0.06 um necks (lvtn.1a).
     - serious
     - The merged option is dropped. Every lvt nFET diffusion starts at
       y = 0.37 um or above (the architecture, section Low-Vt implant at the
       cell edges).
     - The signoff abutment check on every rrsrc cell against the kit's
       neighbours in every flip. A Tcl unit test holds the paint helper to an
       nFET diffusion bottom of at least y = 0.37 um. The routed src_block places 66 rrsrc cells
       in rows with kit cells, and the signoff routed check runs the kit's
       DRC on it.
   * - R2
     - The NSDM and PSDM that Magic grows from diffusion leave gaps of 0.03 to
       0.06 um to an abutted kit or mirrored cell, against 0.38 um for nsdm.1
       and psdm.1. Moving the diffusion cannot close them.
     - serious
     - The paint helper writes full-width implant bands at the template's
       implant edges as MASKHINTS_NSDM and MASKHINTS_PSDM (the architecture,
       section Implants).
     - The signoff abutment check with the kit's neighbours in every flip. No
       unit test reads the properties back from a built cell. The retargeter,
       which must carry the bands, is not built yet and is open in the pending
       list.
   * - R3
     - The passing case with one cut of a doubled contact removed was planned
       as a ``[[fault]]``, so the faults check could never pass. The spacing
       one grid step under the relaxed value had no ``[[fault]]`` at all.
     - serious
     - The removed cut of a doubled contact is an ordinary test. The four
       cases that must fail are ``[[fault]]`` entries, added with the part
       they test.
     - Not built yet. The retargeter, the relaxed deck, the redundancy check
       and source against target LVS carry these cases and are open in the
       pending list.
   * - R4
     - Kit value plus margin on every rule flags each 0.17 um cut and each gate
       at its drawn L. A fixed W of 0.42 um against a relaxed minimum above
       0.42 um is a positive cycle, and the retargeter cannot converge on
       nand2_1.
     - serious
     - The margin applies only to spacing, enclosure and wire width. Cut sizes
       and device W and L carry zero margin (the architecture, section Own
       checks).
     - The rule table gives zero margin with its reason on the cut-size and
       device W and L rows, and the rule-table unit tests (rules-2, rules-3
       and rules-5) hold that. The relaxed deck and the retargeter are not
       built yet and are open in the pending list.
   * - R5
     - Seven rr12t cells (inv_2, buf_2, nand3_1, nor3_1, aoi22_1, conb_1 and
       fill) had no rrsrc layout to retarget.
     - serious
     - The seven cells are painted in the source template with their own
       schematics first, then retargeted (the architecture, section Order of
       work).
     - inv_2, buf_2, conb_1 and fill_1 are painted by hand-written scripts
       in ``cells/rrsrc/`` and retargeted without hand edits; signoff's lvs
       compares each source and target layout with its schematic, and the
       source against target check matches the three with devices. nand3_1,
       nor3_1 and aoi22_1 are not built, and stay open in the pending list.
   * - R6
     - With an L = 0.35 um pMOS, the stacked inverter reaches only 0.9 for
       Ion,n / Ioff,p at tt, 0.30 V, far short of 50.
     - serious
     - Every pMOS starts at L = 1.0 um (the architecture, section Device facts
       that set the sizing).
     - Every pMOS in the four schematics is drawn at L = 1 um, and signoff LVS
       compares the layout sizes with them. The ratio bench holds the
       spec rows ratio_low and ratio_high at tt_025C_0v30 and ss_025C_0v30 on
       the extracted netlists. The worst Ion,n / Ioff,p is 140 (nand2_1 at
       tt) and the worst Ion,p / Ioff,n is 2058 (nor2_1 at ss). The built
       test ratio-hand checks one bench ratio against single-device
       currents.
   * - R7
     - The kit's nor2_1 and nor3_1 settle at 61% and 41% of the supply at ss,
       0.30 V. Their delay and slew measures then fail and the kit comparison
       stops.
     - serious
     - The characteriser checks static output levels first and reports a
       cell that does not swing as not functional at that corner.
     - The built tests levels-project and levels-kit run rrsrc__inv_1 at fs,
       0.30 V, where it cannot pull low: as a project cell it is an error, as
       a kit cell a result with no tables. Note that the failing case itself
       did not come back with ``.option gmin=1e-15``. An ngspice operating
       point of the signoff extract netlists at ss, 0.30 V, 25 C gives the
       kit's nor3_1 at 99.0% and nor4_1 at 98.2% of the supply with
       gmin=1e-15, and at 41.5% and 31.7% with gmin=1e-12, so the 61% and
       41% figures are the default-gmin error of R9. The kit's nor2_1 passes
       the static check at ss, 0.30 V.
   * - R8
     - Magic fills each contact area with cuts at the kit pitch. A kit-style
       two-cut area on a W = 0.62 um diffusion needs 0.65 um at a 0.02 um
       margin, and counting cuts in the .mag counts areas instead.
     - serious
     - The retargeter expands areas into single cuts and reduces a pair that
       no longer fits to one cut with its reason. The redundancy check counts
       cuts in the GDS.
     - Not built yet. The retargeter, the redundancy check and the no-doubling
       fault are open in the pending list.
   * - R9
     - The default gmin of 1e-12 S makes a stacked inverter leak 7.7 times its
       true figure at ss, 0.30 V, hides the stack, and moves the direct
       Vdd,min by 15 to 28 mV.
     - serious
     - Every leakage, off-current and ratio simulation runs with
       ``.option gmin=1e-15``, and so do the signoff configurations.
     - ``signoff/rrsrc.toml`` and every characterisation deck set
       gmin=1e-15. The built tests leakage-rrsrc__inv_1 and
       leakage-rrsrc__nand2_1 hold the characterised leakage of the
       output-low state to within 5% of the sum of the off-currents of its
       pFETs, each simulated alone with its extracted junction geometry, at
       tt and ss, 0.30 V. The Vdd,min tool sweeps with gmin=1e-15 too.
   * - R10
     - Snapping pins after the margins are solved puts the input landing of
       inv_1 on the output strip and shorts A to Y.
     - minor
     - Pin landings are placed before the margins are solved and are held
       fixed (the architecture, section Retargeter).
     - Not built yet. The retargeter and source against target LVS are open
       in the pending list.
   * - R11
     - Characterising the kit cells at four corners in CI costs about
       6 minutes more on 2 cores, past the 15-minute stage budget.
     - minor
     - The kit comparison is a make target with a committed report, outside
       CI (the architecture, section Views and characterisation).
     - ``make kit_compare`` writes the kit comparison report, which is
       committed. CI characterises only the rrsrc cells, and the README gives
       the time of each cell and corner.
   * - R12
     - The Ioff column of the device table included gmin current and read up
       to 3 times high.
     - minor
     - The table was measured again with gmin = 1e-15 (the architecture,
       section Device facts that set the sizing).
     - The Vdd,min tool runs every sweep with gmin=1e-15 and abstol=1e-18,
       and its report (``make vddmin``) gives Ion and Ioff of each device at
       its drawn size. At tt, 25 C and 0.30 V the pfet_01v8_lvt (W 0.42,
       L 1.0) leaks 2.5 pA and the nfet_01v8_lvt (W 0.52, L 0.5) 0.21 pA.
   * - R13
     - The kit's HVTP band covers the top of every kit cell. With an rrsrc
       cell, which has no HVTP, beside a kit cell in one row and the same
       pair swapped in the flipped row above, two kit bands meet at a single
       corner on the row boundary (hvtp.1 and hvtp.2, found by the signoff
       abutment check).
     - serious
     - Every rrsrc cell carries a full-width HVTP strip from y = 2.53 um to
       2.91 um as MASKHINTS_HVTP, so the kit bands always join through it.
       The strip is 0.38 um wide in a lone cell. The pFET diffusion must then
       end at least 0.36 um below it (hvtp.4), at y = 2.17 um or lower.
     - The signoff drc and abutment checks on every rrsrc cell. Tcl unit tests
       hvtp-1 and hvtp-2 hold the paint helper to the pFET limit.
   * - R14
     - With ngspice's default abstol of 1 pA a dc sweep stops iterating
       early at subthreshold currents and leaves small steps in the Id-Vgs
       curve, which read as a steep slope. The nfet_01v8_lvt at L = 0.4 um,
       tt, 25 C read SS = 73.7 instead of 78.5 mV/decade, 8 mV low in
       Vdd,min (found while building the Vdd,min tool).
     - minor
     - The Vdd,min sweeps run with abstol=1e-18. The characteriser keeps
       the default: in a one-off run of nor2_1 at tt_025C_0v30 and
       ss_025C_0v30 with abstol=1e-18 its leakage was the same to every
       printed digit and no delay or slew moved by more than 0.8%.
     - The Vdd,min report states the setting. The one-off characteriser run
       is not repeated in CI.
   * - R15
     - An rrsrc cell beside a kit cell in a lone row, whose VPWR edge has no
       row beyond. The kit's HVTP band (y 1.25 to 2.72 um) stops at the
       edge, so the R13 strip (y 2.53 to 2.91 um) met it along 0.19 um:
       hvtp.1 in the kit's KLayout deck, for every rrsrc cell beside every
       kit cell tried, in every mirror, and at a row's end beside an empty
       site (480 markers in 360 rows, the kit's inv_1 in the same places
       none). The signoff abutment check places cells only in rows that
       share rails, where the cell across the rail heals it.
     - serious
     - The strip now starts at y 2.34 um, so it overlaps a kit band by
       0.38 um; pFET diffusion ends at y 1.98 um or lower (0.36 um below
       it), and the inputs, contacts and wiring of inv_1, nand2_1 and
       nor2_1 moved down with it. Device sizes did not change. A single
       empty site between two cells, or an empty site under a kit cell of
       the next row, is not a legal place: the kit's own inv_1 there breaks
       nwell.2a, or hvtp.1, hvtp.2 and nwell.1; flows fill such sites.
     - ``tests/built/rowedge.test``: every rrsrc cell, and the kit's inv_1
       as control, between two copies of a21oi_1, o21ai_0, xor2_1, mux2_1,
       dfrtp_1 and conb_1 in a lone row (VPWR at the top and at the bottom,
       every mirror) and at a row's end beside one empty site, through the
       kit's deck: zero markers. Its second case builds inv_1 from a copy
       with a planted patch that puts the strip back at y 2.53 um and
       expects hvtp.1 markers. The pending row riserows:abutment:row_edge
       says what signoff's abutment check leaves out.
   * - R16
     - counter_cmp, latches of cross-coupled nand2 with ``create_clock`` on
       the clk port: OpenROAD 26Q2 ends clock tree synthesis with signal 11
       whenever the clock reaches no flip-flop clock pin.
     - serious
     - ``block/counter_cmp/constraint.sdc`` creates a virtual clock of
       500 us and sets input and output delays on every port, so clk is
       timed as a data input and clock tree synthesis finds no clock net
       (CTS-0083) and builds nothing. The two latch phases come from a
       cross-coupled NOR pair inside the block.
     - The routed counter_cmp in CI: the flow runs through ``finish``,
       ``tests/built/counter_cmp.test`` simulates the final netlist in
       Icarus through reset, a full wrap, a hold and four matches, and
       ``tests/built/counter_spice.test`` runs the extracted block in
       ngspice at 0.30 V, tt. signoff's routed check of
       ``signoff/rr12t.toml`` passes on it. OpenSTA breaks the latch loops
       at arcs of its own choice, which the README lists, so the setup
       slack it reports leaves some paths untimed; its rising clk to
       rising count[0] at tt is 46% short of ngspice's, a listed miss
       (pending row riserows:block:counter_cmp_sta).
   * - R17
     - A rule table with one layer per row cannot tell licon.2, licon.11
       and licon.14 apart, never checks poly.4 and checks one-direction
       enclosures all round, so a deck generated from it is wrong.
     - serious
     - Each row of ``tech/rules.tcl`` names its second layer and the sides
       an enclosure applies to, derived layers are defined once, and kit
       rules the cells do not use are listed with a reason. Target li1
       rails and pin landings are 0.19 um.
     - Unit tests rules-8 to rules-11 refuse a two-layer rule with one
       layer, a one-direction enclosure without its sides, a margin on a
       fixed row and a garbled row. ``tests/built/relaxed.test``: the
       generated deck ``drc/relaxed.drc`` gives zero markers on every rr12t
       cell, every kit deck rule on the drawn layers is a row or is named as
       not used, and the licon.2 case one grid step below its relaxed value
       fails the deck while signoff's drc passes it; at the relaxed value it
       passes. The failing case is a fault of ``signoff/rr12t.toml``.
   * - R18
     - A redundancy check that counts cuts per pair of connected polygons
       reads nand2_1's two single-cut VPWR sources as one pair with two
       cuts.
     - serious
     - ``checks/redundancy.py`` splits diffusion at the gates and counts
       the cuts of each terminal.
     - Unit test redundancy-2: nand2_1 with both outer pFET sources single
       lists two singles, one per source; the no_doubling fault of
       ``signoff/rr12t.toml``.
   * - R19
     - A full-width nFET LVTN band that moves with the nFET ends 0.17 um
       above VGND, 0.34 um from the mirrored row's band (lvtn.2).
     - moderate
     - The target template's LVTN bands run across both rail edges and
       merge with the mirrored row's (``tech/templates.tcl``); the 0.44 um
       between the two bands keeps lvtn.2 at its relaxed 0.40 um.
     - The signoff abutment check of ``signoff/rr12t.toml`` and the relaxed
       check on every rr12t cell.
   * - R20
     - ``netgen -batch lvs`` exits 0 on the A1 and B1 swap of aoi21, and
       prints its verdict on the line after "Final result:".
     - serious
     - ``checks/source_target.tcl`` reads netgen's report file and passes
       only on "Final result: Circuits match uniquely." with nothing after
       it but netgen's closing line; netgen adds "Property errors were
       found." there when a size differs.
     - The aoi21_swap and source_cuts_removed faults of ``signoff/rr12t.toml``
       and the unit tests of the report parser (``tests/unit/checks.test``).
   * - R21
     - A dogbone's widened diffusion that comes near a gate's poly adds to
       the drawn W where the mask rounds, or joins the gate, and Magic then
       extracts another W; a widening joined to its strip by less than
       difftap.1 leaves a neck that breaks the width rule.
     - moderate
     - ``retarget/contacts.tcl`` keeps every widening and neck at the
       relaxed poly.4 (0.095 um) from every poly shape, so the gates stay
       exactly where poly crosses the source's diffusion, and checks each
       join against difftap.1 (diffusion) and li.1 (the li1 patch).
     - The retargeter's own final check (gates and W, L unchanged), the
       source against target match of every rr12t cell, the relaxed check
       at zero markers, and unit tests retarget-dogbone-1 to -4 and
       retarget-joint-1 and -2.
   * - R22
     - The retargeter read none of 35 dense 2.72 um layouts drawn outside
       the project: Magic writes sticky labels as ``flabel LAYER s ...``,
       which the reader refused for a field too many. With the labels
       rewritten, 27 stopped at "pin X has no free track crossing", 5 at a
       positive cycle and 1 at a resistor layer.
     - serious
     - The reader takes sticky and plain ``flabel`` and ``rlabel`` lines,
       the GDS properties of a cell read from GDS and any property it does
       not use. Where a pin has no free track crossing, or an x solve of
       the margins finds a positive cycle through edges held at their
       places, ``retarget/widen.tcl`` inserts a site at the line the pin or
       the cycle names and solves again, at most three times per cell; a y
       cycle, a cycle of sizes alone and a fourth site stop with the pin or
       the rules. A landing just off its strip now lands with a bridge that
       closes the notch.
     - Unit tests retarget-read-5 to -9 (sticky, GDS properties, a garbled
       label line, a layer the retargeter cannot carry), retarget-widen-1
       to -5 and retarget-pins-3; built tests of ``tests/built/retarget_read.test``
       (a sticky nand2_1 saved by Magic retargets as the library's own, a
       cell read from GDS) and ``tests/built/retarget_cases.test`` (the
       project's dense cases with their added sites, zero relaxed markers
       and a source match, and the cases that must stop). The 35 outside
       layouts were not run here and are no input of any test.
   * - R23
     - ct.4 (li1 covering each mcon) was named "not used", yet every cell
       has mcons. The 0.19 um target li1 rails held the 0.17 um rail mcons
       at 0.01 um a side, so a relaxed ct.4 of 0.02 um failed on every rail.
     - serious
     - ct.4 is a row of ``tech/rules.tcl``, an enclosure of mcon by li1 on
       all sides at kit 0 plus the li1 margin, and the rr12t li1 rails are
       0.21 um. The contacts step doubles an mcon only where li1 encloses
       both cuts by the relaxed value. Every enclosure check of the relaxed
       deck now also marks the part of an inner shape that lies outside its
       outer layer and, for an all-round enclosure, an inner edge on the
       outer edge, which the enclosing check alone does not see.
     - relaxed-built-7 to -9, -13 and -14: li1 0.015 um past an mcon fails
       the relaxed deck and passes signoff's drc, at 0.020 um it passes, and
       an mcon 0.005 um out of its li1 or with an edge on the li1's edge
       fails; relaxed-built-1 holds every rr12t cell at zero markers.
   * - R24
     - With only the rr12t LEF and Liberty, OpenROAD's ``buffer_ports`` and
       ``repair_timing`` stop with RSZ-0022 "no buffers found", clock tree
       synthesis stops with RSZ-0110 even under a virtual clock, floorplan's
       tie repair needs a tie cell, and gaps between cells need a filler
       that keeps the wells, implants and LVTN bands whole.
     - serious
     - inv_2, buf_2, conb_1 and fill_1 are drawn in both templates before
       counter_cmp. conb_1 is a tie from devices (HI from a pFET whose gate
       is LO, LO from an nFET whose gate is HI), because the retargeter
       carries no resistor layer. The rr12t fill_1 carries the template's
       LVTN bands across its site, since it has no device of its own.
     - ``signoff run`` of both configurations on the four cells (drc,
       abutment in every flip, lvs, lef, logic, liberty, arcs, rebuilt), the
       row-edge test on the rrsrc cells, and the routed src_block, which
       uses all four. ``block/platform.tcl`` writes the counter_cmp
       platform from the installed sky130hd one with rr12t__buf_2 as the
       buffer, rr12t__conb_1 as the tie cells, rr12t__fill_1 as the only
       filler and only rr12t views; the flow runs through ``finish`` on it
       in CI, and ``block/check_block.tcl`` fails on any master outside
       rr12t (built test counter-check-5 swaps one instance to a kit
       inverter in a copy of the database).
   * - R25
     - The flow edits a netlist it thinks it may edit: ``remove_buffers``
       in global placement deleted both buf_2 of a probe, one driving an
       output port, and Yosys and ``eliminate_dead_logic`` dropped an
       inverter whose output reaches no port, so signoff's routed check
       fails with "has no instance" for buf_2.
     - serious
     - src_block is a structural netlist given as SYNTH_NETLIST_FILES, so
       Yosys never runs on it. A hook before floorplan sets every instance
       and net dont_touch, GPL_TIMING_DRIVEN = 0 and DONT_BUFFER_PORTS = 1,
       and clock tree synthesis leaves clk alone. ``global_connect`` skips
       dont_touch instances (ODB-0383), so two hooks release them for the
       power grid step only.
     - ``block/check_block.tcl`` compares the final instances, masters and
       pin connections with the given netlist and fails on any difference
       or any open supply pin; the built tests check-2 (one rrsrc instance
       missing from the given netlist), check-3 (two inputs swapped) and
       check-4 (a supply pin disconnected in a copy of the database) must
       fail it. signoff's routed check of ``signoff/rrsrc.toml`` finds
       every rrsrc cell, buf_2 included, in the routed block. counter_cmp
       takes the same settings and hooks, and the built tests
       counter-check-2 to -4 (an instance of the netlist missing from the
       final block, one added to it, two inputs of one gate swapped) must
       fail the same check on it; signoff's routed check of
       ``signoff/rr12t.toml`` finds every rr12t cell there.
   * - R26
     - conb_1 given a stated bench as a cell with no logic would leave
       signoff's logic and arcs checks, so the tie cell that the flow uses
       would never be compared with its Verilog model at 0.30 V.
     - serious
     - conb_1 has no ``bench`` or ``reason``. Its Liberty pins carry
       ``function : "1"`` and ``"0"`` and its Verilog model assigns the
       constants, so signoff's logic check judges it as a cell with constant
       outputs. The ratio bench leaves it out, because neither output has an
       off network to hold a ratio against.
     - signoff's logic items rrsrc__conb_1 and rr12t__conb_1 at all four
       corners (liberty and verilog for HI and LO), and the level samples
       of ``make mc`` at 0.30 V, tt and ss.
   * - R28
     - The first retargeted buf_2 had a dogbone that reached down to
       y = 0.04 um, so in rows that share a rail its diffusion came 0.08 um
       from the mirrored copy's (difftap.3 asks 0.27 um). The dogbone search
       held the side edges to half of difftap.3 but not the rail edges.
     - serious
     - ``retarget/contacts.tcl`` holds every widening half of the relaxed
       difftap.3 from all four cell edges.
     - signoff's abutment check of ``signoff/rr12t.toml``, which found it,
       and the unit test retarget-edges-1 on every committed rr12t script.
   * - R29
     - conb_1 drawn at 3 sites with an li1 jog of two touching rectangles:
       the x solve kept the order of their edges but not the width of their
       joint, and the target failed li.1 in Magic's DRC. The same held for
       poly.1a on a poly L-shape.
     - serious
     - ``retarget/joints.tcl`` holds the overlap of every two touching
       strips of one layer at the layer's width rule plus margin (li.1,
       m1.1, difftap.1, and poly.1a for poly), and where a strip thinner
       than that joins two others, their overlap at the share that the
       diagonal leaves.
     - The source case ``tests/cases/retarget_joint_jog.tcl`` retargets with
       zero relaxed markers and passes signoff's drc; with the joint edges
       taken out of a copy of the retargeter (the planted patch
       ``tests/cases/retarget_no_joints.patch``) its target has li.1 and
       poly.1a markers (``tests/built/joints.test``). Unit tests in
       ``tests/unit/retarget_joints.test``.
   * - R30
     - A dogbone beside a poly contact moved p-diffusion to 0.235 um of it:
       Magic reports licon.9 with psdm.5a (0.11 + 0.125 um), and the rule
       table had no such row.
     - serious
     - Row licon.9 of ``tech/rules.tcl``: polylicon to pdiffusion at 0.235 um
       plus the licon margin. The margins solve takes it as every row, and
       the contacts step keeps doubled poly contacts and dogbone widenings
       of p-diffusion that far apart.
     - relaxed-built-10 to -12: a poly contact 0.250 um from p-diffusion
       fails the relaxed deck and passes signoff's drc, and at 0.255 um it
       passes; unit tests in ``tests/unit/contacts.test``.
   * - R31
     - The Monte Carlo at seeds 41001 to 41100 (``make mc MC_SEED=41001``
       on a clean clone of aed5299) puts 3 of 100 rr12t nand2_1 samples at
       tt, 0.30 V under the ratio rule (least 38.4, margin 2.20 sigma), and
       1 of 100 oai21_1 samples in both libraries (2.57 sigma). The
       figures are those of the fourth round of *Design review of the
       architecture*; we have not run these seeds again.
     - serious
     - nand2_1 and oai21_1 are to be re-sized by the rule of 3 sigma at tt
       and ss (R27). Not done yet.
     - The pending rows riserows:mc:nand2_1_ratio and
       riserows:mc:oai21_1_ratio, which CI prints, until the re-sizing.
   * - I31
     - At 0.30 V the step was a thousandth of the settle window, about two
       points on the fastest inv_2 output edge, and its rise transition was
       8% off.
     - serious
     - Largest step a tenth of the faster edge.
     - ``tests/built/step.test``
   * - I32
     - The README said the slew grids hold every output slew and that conb_1
       recovers within microseconds at 0.30 V; each holds at tt_025C_0v30 only.
     - minor
     - Both sentences narrowed to what holds.
     - none, documents only
