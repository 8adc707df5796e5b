======================
skcell7t design review
======================

1. Scope
========

The plan for skcellsynth (the architecture) went through a design review
against the specification before any design work started. Its reviewers
worked concrete cases through the template, the synthesiser, the cells, the
block and the budgets at the worst corner, with real loads and parasitics,
and reported only faults they could show with a failing case. The plan was
then fixed, and each finding is kept below with the test or run that covers
it.

2. Findings
===========

The findings of the design review are listed below, most serious first.
Where a covering part is not built yet, its row stands in the pending list of
sign-off.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - A 0.58 um poly contact channel leaves the p diffusion 0.19 um from the
       poly contact, where Magic's deck asks 0.235 um (licon.9 + psdm.5a), and
       the implant edge 0.04 um from the licon, where licon.9 asks 0.11 um.
       An inverter drawn at those heights gave 7 to 8 markers.
     - blocks every cell with a gate
     - The p strip starts at 1.34 um, the implant boundary is at 1.215 um and
       the nwell edge at 1.12 um. Magic's value is named in the rule table.
     - tests/test_template.py::test_channel_rule_sums, and
       ``signoff run signoff/skcell7t.toml`` item drc on every cell
   * - DR-2
     - Diffusion 0.175 um from the row edge stops a gate end cap 0.045 um
       from the edge, so the mirrored row's aligned end cap is 0.09 um away
       (poly.2 asks 0.21 um). Every nfet finger over 0.51 um and pfet finger
       over 0.82 um fails, including the folded fingers of INV X4 and BUF X2.
     - blocks abutment and the routed block
     - Every diffusion keeps 0.235 um from the row edge. The n strip runs
       from 0.235 to 0.745 um and the p strip from 1.34 to 2.145 um.
     - tests/test_template.py::test_row_edge_clearance, signoff item
       abutment (every pair and flip), and item routed with the 4-bit block
       part
   * - DR-3
     - A transmission gate drawn as a cut poly column cannot be contacted.
       The channel holds one poly track, two stacked pads need 0.75 um, pads
       in neighbouring columns end 0.19 um apart (poly.2 asks 0.21 um) and a
       pad between two n-to-p straps is 0.06 um from each (li.3 asks
       0.17 um). xor2_tg, latn and fa_tg cannot be drawn.
     - blocks three of the five core cells
     - Poly is never cut. Fingers pair into columns by gate net, so a
       transmission-gate pair gives an A column and an A_N column. Gate
       positions come from compaction with a pad pitch of 0.48 um and
       0.34 um from pad to strap, the channel is counted as a resource, and
       every strap moved to met1 is reported per cell.
     - tests/test_place.py (a transmission-gate pair gives two columns),
       tests/test_compact.py::test_one_contact_per_column, and signoff drc
       and lvs on skcell7t_xor2_tg and skcell7t_latn. skcell7t_fa_tg comes
       with its own part, pending
   * - DR-4
     - On a fixed 0.46 um gate grid a contacted end needs 0.475 um from the
       gate centre and a diffusion break 0.95 um between gate centres, so a
       row takes k + 2b + 2 sites rather than k + b + 1. INV X4 and BUF X2
       come out wider than the kit's inv_4 and buf_2.
     - wrong area claims and placer cost
     - Gate positions come from compaction on the 0.005 um grid and the width
       is rounded up to whole sites. INV X4 and BUF X2 are expected at 5 and
       4 sites.
     - tests/test_template.py::test_inverter_row_width, and the datasheet
       width table (sites beside the kit cell)
   * - DR-5
     - The template exported the largest tap pitch (about 29.9 um), which
       tapcell reads as its distance and doubles in inner rows. Row starts
       then lie 30 um from any tap and a 25 um wide adder has no tap in its
       inner rows (LU.2 and LU.3 in Magic). A lone cell also fails LU because
       the project's site has no default tap in sign-off.
     - blocks the routed block
     - The template exports tapcell's own distance of 14 um, as the kit's
       flow uses. The worst diffusion-to-tap distance is tested under
       OpenROAD's pattern, including a block narrower than two distances,
       and sign-off is given ``tap = "skcell7t_tap"``.
     - tests/test_taps.py, with ``signoff run --early`` and routed drc in the
       block part
   * - DR-6
     - COUT is a pass node, so a full ripple passes through every upstream
       transmission gate. Stage increments were 99, 96, 84 and 57 ps at tt
       (144 to 103 ps at ss) against a 30 ps single-cell arc, so a detector
       pulse sized from the single arc ends before the next carry moves and
       the output register captures a stale sum. Icarus with single-point
       delays and the per-cell arcs of sign-off both miss it.
     - wrong sums on required vectors, unseen by CI
     - Every port is a gate input or a restored output, so COUT and SUM are
       restored. A transistor-level completion bench of the 4-bit chain
       holds request arrival minus last carry settling above 0 at every
       corner, and the pulse is sized from it.
     - tests/test_cdl.py (a port that reaches only pass devices is refused).
       The stage increments above are hand calculations of the plan's
       review, and no run of this project has produced them. The completion
       bench of the block part will measure them, in ``signoff run
       signoff/skcell7t.toml`` item spec (completion_margin) at tt and ss.
       It is not built yet and stands in the pending list.
   * - DR-7
     - The handshake has no reset. In Icarus each C-element output starts at
       x and stays there, because each waits on the other through the
       completion loop, so the first vector fails. In silicon each C-element
       powers up at either level and gives a phantom request or a wait that
       never ends.
     - use case 5 cannot run, start-up undefined
     - skcell7t_c2r resets Y to 0, adder4 gets a RESET port and its
       testbench a reset phase, and the datasheet gives the shortest RESET
       pulse. Verilog initial values are not used.
     - skcell7t_c2r is built and signed off for drc, lvs and lef. The
       c2_margin bench pulls a held Y = 1 to 0 with RESET, and the row
       c2r_reset holds that to 150 ps at tt and ss in ``signoff run
       signoff/skcell7t.toml`` and at tt, ss, sf and fs in ``signoff run
       signoff/skcell7t_skew.toml --only spec``. Signoff logic on
       skcell7t_c2r (with the characterisation part) and the Icarus bench
       from reset (with the block part) are pending
   * - DR-8
     - Folding has more than one forbidden band. An nfet of W = 1.2 um folds
       into three 0.40 um fingers, below the smallest model. A 1.5 um
       Schmitt feedback nfet halves to 0.75 um, inside the first gap, so the
       planted fault's build is refused and sign-off counts no catch. INV X4
       at 4 x 0.42 um gives three fingers, not four.
     - Schmitt fault not caught, cells refused
     - Every gap of the new strips is listed (nfet 0.51 to 0.84, 1.02 to
       1.26, 1.53 to 1.68 and 2.04 to 2.10 um). The Schmitt feedback nfet
       lies between 0.84 and 1.02 um, and the predicted finger count comes
       from the fold formula.
     - tests/test_fold.py (every gap edge, both strips), the fault entry
       schmitt_feedback_half_w in signoff/skcell7t.toml (caught by the row
       schmitt_hysteresis), and tests/test_faults.py, which builds the
       faulty copy. That copy routed only once a widening that leaves the
       frame unchanged stopped counting as one of a placement's six frames
   * - DR-9
     - The Schmitt fault window is narrow. Hysteresis was 0.743, 0.649, 0.745
       and 0.745 V at tt, ss, sf and fs, and 0.545 to 0.662 V with a
       feedback device halved, so a datasheet value is caught by both patches
       only between about 0.563 and 0.649 V.
     - fault may pass unnoticed
     - The datasheet hysteresis sits in the middle of the window at the
       worst corner, with the window stated, and schmitt_dc also runs at sf
       and fs.
     - The row schmitt_hysteresis (0.477 V) at tt, ss, sf and fs in
       ``signoff run signoff/skcell7t_skew.toml --only spec``, which fails
       when the design falls below the row, and the fault entry
       schmitt_feedback_half_w in ``signoff run signoff/skcell7t.toml``,
       which fails when the half-width copy does not. The window at ss is
       given in the datasheet (section 2.5). It is narrower than the plan's
       figures, which were hand calculations of the review
   * - DR-10
     - The C-element fights its feedback inverter. Against a 0.42/0.15 um
       keeper, two series 0.88 um pfets left the state node at 0.15 to
       0.31 V at every corner tried, 1.76 um failed at tt and sf, and about
       5 um is needed at 1.6 V and -40 C.
     - C-element may not switch at a corner
     - The feedback inverter is weakened by stacking minimum devices,
       because L is fixed. A c2_margin bench runs at tt, ss, sf and fs with a
       limit below the detector pulse.
     - The rows c2_flip_rise, c2_flip_fall, c2r_flip_rise and c2r_flip_fall
       (at most 450 ps) of the c2_margin bench, at tt and ss in ``signoff
       run signoff/skcell7t.toml`` and at tt, ss, sf and fs (the skew
       corners at 1.60 V, -40 C) in ``signoff run
       signoff/skcell7t_skew.toml --only spec``. The worst flip is given in
       the datasheet (section 2.5). The detector pulse must be longer than
       450 ps, and signoff logic on both C-elements comes with the
       characterisation part, pending
   * - DR-11
     - At 0.5 V the p to n current ratio spans 0.10 (sf) to 49 (fs). Two
       0.57 um nfets against a 0.42 um keeper leave the state node at 98 % of
       the supply at tt, and 20 um nfets still leave 83 % at fs, so 0.5 V
       variants of the same C-element cannot switch.
     - next release cannot pass logic
     - The 0.5 V library uses a C-element whose feedback is switched off by
       its inputs, with its own L in the template and its own sign-off
       configuration.
     - The current ratios and state node levels above are hand
       calculations of the plan's review, and no run of this project has
       produced them. The 0.5 V library's own sign-off configuration will
       measure them in the next release. Until then a pending row stands.
   * - DR-12
     - CI was estimated at 57 of its 60 minutes on 2 cores, with 4 to 6
       minutes of characterisation per corner and one core for each planted
       fault.
     - CI may run past its limit
     - Every stage prints its time and the first landing measures the split.
       A stage that does not fit is made faster, never skipped.
     - .ci/run prints the time of each stage, read from the first landing's
       CI log

The tap pattern behind DR-5 was read back from the installed OpenROAD
(tests/cases/tap_pattern_openroad.txt, regenerated by flow/tap_pattern.tcl).
The bottom and top rows get a tap every distance, and inner rows one every
two distances, starting one distance in on even rows and two on odd rows.
With every point of a row counted as diffusion and each tap taken as the
centre line of its cell, the worst distance under the 14 um setting is
14.26 um with the two-site skcell7t_tap (``worst_tap_distance`` at commit
473af96, four-row cores 14.72 to 60 um wide). Note that tapcell places no tap at all in a core narrower than
14.72 um, and tests/test_taps.py keeps that case as an expected failure.

3. Review of the changes after the first cells
==============================================

The first five cells had been tried only on the project's own netlists.
Fifteen ordinary netlists from outside the project were then built and
signed off for drc, lvs and lef, the plan was changed where they failed, and
concrete cases were worked through the changed plan. The findings are listed
below. A row whose covering part is not built yet names that part.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-13
     - An inverter with two parallel nfets on VGND, a NAND2, a NOR2, an
       OAI21, an AOI22, a device with m = 2 and any nfet folded into two
       fingers were built with exit 0 and failed LVS ("port VGND lacks 1
       nfet_01v8 source/drain"). A junction was contacted only when its net
       was a signal port or joined more than two fingers, so a supply shared
       by exactly two fingers had no contact. With the router changed to join
       nothing, every test still passed.
     - blocks the latch, C-elements, adder and INV X4
     - Every junction on a net that leaves the two fingers it joins is
       contacted, supplies included. When routing ends, the router walks its
       own wires, contacts and vias from each net's first terminal and raises
       an error that names every net not joined, and nothing is written.
     - tests/test_compact.py (junction contacts), tests/test_joined.py (the
       walk, and a copy of the router with the deliberate test bug
       tests/faults/route_drops_wire.patch, whose build must stop with net Y
       named), and the regression set in tests/cases/regress/, which CI
       signs off with ``signoff run signoff/regress.toml --only
       drc,lvs,lef``
   * - DR-14
     - xor2_tg had 3 strip breaks where 2 is the least over every order,
       pairing and flip. The placer and the exact reference ranked the same
       cost (boundaries, pads, row breaks), so the use case 1 test agreed by
       construction.
     - use case 1 unmet, test cannot fail
     - The break count is the n strip breaks plus the p strip breaks and is
       ranked first, then the cut boundaries, then the pads. The exact
       reference (place_exact.py) is a best-first search over columns that
       counts breaks alone and shares no code with the placer's cost.
     - tests/test_place_exact.py (use case 1 on skcell7t_inv_x1,
       skcell7t_xor2_tg and every regression netlist, and the reference
       against plain enumeration of every pairing, order and flip on
       netlists of up to 6 columns), and tests/test_place.py, where the
       deliberate test bug tests/faults/place_old_cost_order.patch puts the
       old cost order back and the placer's xor2_tg break count exceeds the
       least of 2
   * - DR-15
     - The rule that refuses an output with a channel path to one rail would
       refuse TIEHI (HI reaches only VPWR through its pfet) and TIELO, which
       the specification requires.
     - two required cells refused
     - The rule applies only to cells with at least one input.
     - the folding and tie cells part: a bad case for a one-rail output with
       an input, and TIEHI and TIELO built. Not built yet.
   * - DR-16
     - A 30-device full adder gives 15 columns and 72 distinct pairings. One
       CP-SAT solve per pairing took 418 CPU s, and a subset dynamic program
       per pairing 49 CPU s each, about 55 minutes in pytest. Six latches on
       one clock pair give 518,400 pairings.
     - CI budget broken at the adder
     - The pairing is chosen inside one CP-SAT model, never in an outer loop.
       The exact reference must end with a proof, and a search that expands
       more than its limit of states fails.
     - ``make bench`` on fa_tg and fa_mirror of the regression set, and the
       use case 1 test on both inside the pytest stage; the use case 1 test
       on skcell7t_fa_tg comes with the full adder part
   * - DR-17
     - With the break count first, eight xor2_tg placements tie on every term
       of the cost. Routed with li1 only, four give 12 sites, two give 13 and
       two do not route, so the width depended on an arbitrary tie-break.
     - width claims wrong, builds may fail
     - The placer lists the tied placements, up to 16 with mirror images
       left out, and the build routes them in order of their first
       compaction and keeps the narrowest that routes. The lower bound is the
       least compaction without straps over the same ties.
     - tests/test_build.py (choice among ties in either order, the stop at a
       tie no narrower than the best, the lower bound) and the synthesis
       report, whose width and lower bound the datasheet gives for every
       cell
   * - DR-18
     - Requiring the cell name to equal the file's name refuses a file
       nand2.cdl that holds ``.SUBCKT my_nand2``, and any file with several
       subcircuits.
     - ordinary netlists refused
     - The top subcircuit is the one named by --cell, or else the only one
       that no other instantiates, and its name must be a plain identifier.
     - the folding and tie cells part: bad cases for a path as a name and
       for two top subcircuits without --cell. Not built yet.

The figures of these three rows were measured again on the fixed design.
With the old cost order put back by tests/faults/place_old_cost_order.patch,
the placer gives skcell7t_xor2_tg 3 breaks against the exact least of 2,
and tests/test_place.py checks that it does. The use case 1 test, run once
on a copy with that patch at commit e9f57a5, failed on skcell7t_xor2_tg (3
against 2), dff_tg (9 against 6), latch_tg and mux2i (3 against 2),
xor2_cmos and xnor2_cmos (2 against 1), and on both adders, whose placement
ended without a solution.

On the 30-device adder fa_tg of the regression set (15 columns, 48
pairings), ``python scripts/bench_synth.py tests/cases/regress/fa_tg.cdl``
(the script of ``make bench``) at commit e9f57a5 took 41.2 s of CPU in the
placer, which proved the least 6 breaks and reached its work limit on the
cut boundaries and pads, and 9.1 s in the exact reference. The mirror adder
fa_mirror (6912 pairings), run the same way, took 54.3 s in the placer,
which proved all three terms and listed 16 ties, and 0.5 s in the exact
reference. The eight tied xor2_tg placements of DR-17 route as the review
found, four at 12 sites, two at 13 and two not at all.

4. Cases from a second review
=============================

A second reading of the plan against the specification found the three cases
below. Nothing has been simulated for them yet, because the parts they
concern are not built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - rule the part must follow
     - covered by
   * - R2-1
     - A carry can switch twice in one addition. From A = 0001, B = 0001 to
       A = 1110, B = 0000, carry 1 falls while carries 2 to 4 each pulse
       0-1-0. The slow Schmitt path absorbs a short carry pulse, so the
       detector pulse is cut short and the request can overtake the last
       carry.
     - wrong sum on a vector that full-ripple tests do not cover
     - The completion bench sizes the detector pulse and the delay after the
       last latch for carries that switch twice, and takes the worst
       completion margin over such operand pairs as well as over full
       ripples.
     - not built yet: on the pending list
   * - R2-2
     - No completion check includes the wires of the routed block. A long
       COUT route (about 20 fF behind a 3 kohm driver, about 40 ps) can use
       up a small margin while every other check still passes.
     - margin loss unseen by CI
     - The wire R and C extracted from the routed block are added to the
       completion bench, and the completion row is held on that netlist at
       both corners.
     - not built yet: on the pending list
   * - R2-3
     - The completion margin counts only the last carry. It ignores SUM
       settling and the setup time of the output latch, so a positive margin
       can still capture a SUM that has not settled.
     - stale sum captured with a positive margin
     - The specification's row is kept, and a project row is added at both
       corners. It requires the register's closing edge to come later than
       the last SUM or COUT settling plus the latch setup time on the worst
       vector.
     - not built yet: on the pending list

5. Review of the routing model and the skew corners
===================================================

The plan's routing model and the runs at the skew corners were changed
after the full adder and six regression netlists failed to route, and
concrete cases were worked through the change. The findings are listed
below. DR-19 to DR-22 were found on the plan, DR-24 to DR-31 while the
routing part was built and measured, and DR-32 to DR-34 while the folded
and tie cells and the refusals of hostile inputs were built. The full-set runs named below
synthesised every library and regression netlist, one process each, on the
working sources between commits 8439e60 and 8377ac8, and are not kept.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-19
     - The budgets added up to 66 minutes on 2 cores once the regression,
       regression sign-off and skew stages were added, and the regression
       builds took 1136 s against 300 s, most of it spent on netlists that
       did not route.
     - CI past its limit
     - The regression netlists are built by ``skcellsynth batch``, which
       forks one worker per core after a single import (about 5.7 s of
       interpreter start and import for each of 43 netlists before), with
       the library's counted router limits. Router passes end after 6
       passes without a new least count of contested elements, and compaction
       is no longer a CP-SAT model (DR-25).
     - .ci/run on a clean clone on 2 cores at commit 8377ac8: regression
       builds 217 s (budget 5 minutes), regression sign-off 31 s (budget 1
       minute), pytest 175 s, cells 95 s, the whole run 698 s, against
       789 s, 19 s and 1237 s at commit 8439e60
   * - DR-20
     - A via on a poly contact pad is centred at y = 1.02, midway between
       tracks 0.85 and 1.19, and its met1 (0.905 to 1.135) lies within
       spacing of both, so a wire on 1.19 past a via filed under 0.85
       shorts, and a failure named no boundary.
     - frames fail blindly, a possible short
     - The pad's via is a node of its own that joins tracks 0.85 and 1.19 of
       its own net and conflicts with other nets' wires on both within
       0.285 um of its centre. The demand count and the room at every
       column boundary and gate are counted before routing, and a failed
       frame names the boundary or pad with most contested elements.
     - tests/test_route.py (pad via with wires on both tracks, its joins);
       tests/test_room.py (demand, room, the named boundary and gate);
       regression sign-off drc and lvs
   * - DR-21
     - Via pads on neighbouring tracks are 0.11 um apart in y, so they clash
       for any x offset under 0.377 um, and an input's pin crossing beside a
       neighbouring via cannot take the block router's via.
     - DRC failure in the cell or no pin access in the block
     - Spacing across a corner is Euclidean in the router's conflict model
       (DR-24), which gives the 0.38 um. A pin crossing's keepout is the
       block router's via pad and is priced like any other met1 of its net.
     - tests/test_route.py (via pads 0.375 and 0.38 um apart, pins kept
       clear); regression sign-off drc; the routed block is not built yet
   * - DR-22
     - An input joined through the vias on its own pads had its pin
       crossings under its own met1, which the LEF wrote as OBS.
     - inputs unreachable in the block
     - A port's own met1 is written into its PIN beside its li1. Only other
       nets' met1 is OBS.
     - tests/test_lef.py; sign-off lef of the library and the regression
       set; the routed block is not built yet
   * - DR-23
     - The skew configuration includes the library's, so ``--only
       spec,faults`` runs every planted fault again, each of which rebuilds
       a cell, and every later bench at four corners. The 27 s that the plan
       gave for it covered only the two ratioed benches.
     - CI time not measured
     - The skew run is ``signoff run signoff/skcell7t_skew.toml --only
       spec``. The faults stay in the library's run, where the Schmitt fault
       is caught at ss, and CI prints the skew stage's time. The project's
       own bench runner and window check were removed, because sign-off
       runs the benches at all four corners and judges the rows there.
     - The stage ``signoff skew`` of .ci/run, which took 14 s on 2 cores
       (budget 3 minutes) on a clean clone of commit 3e7d570, against
       140 s for the removed own bench runs and window check at commit
       e1cb43b
   * - DR-24
     - A Magic drc(full) run on two met1 rectangles 0.11 um apart in y
       flagged met1.2 at an x gap of 0.085 um and not at 0.09 um, so Magic,
       like the KLayout deck, measures across a corner in Euclidean
       distance. The router required the full spacing on one axis, which
       closed via sites and pin crossings that are legal.
     - room lost in every cell
     - apart() and the conflict model measure across a corner as the decks
       do.
     - tests/test_route.py (both sides of the limit, both orders);
       regression sign-off drc on 41 netlists and the library
   * - DR-25
     - A cProfile run of xor2_cmos at commit 8439e60 (not kept) spent 29.5
       of 195 s of CPU in 62 CP-SAT solves
       of the compaction, 0.4 to 0.6 s each. Every distance of the
       compaction is a difference of two positions.
     - synthesis time
     - The compaction is the least solution of its difference constraints,
       found by longest paths in at most one round per variable. A round
       still improving after that is a positive cycle, which names the
       straps on it.
     - tests/test_compact.py (a three-variable system with its least
       solution written into the test, the chain that sets the width in
       both orders, a positive cycle, and every frame check)
   * - DR-26
     - With a strap for every contact off the rails, c2_balanced and dff_tg
       could not be compacted at all, and most cells were wider than their
       lower bound.
     - cells refused or wide
     - A strap on the chain of distances that sets the width, or on a cycle
       that cannot hold, is dropped one at a time, and its net crosses the
       channel in met1. When a frame fails, the straps dropped next to the
       places it names come back before any gap is widened.
     - tests/test_compact.py (straps that cannot fit, never wider, kept
       straps); c2_balanced signed off at its lower bound of 12 sites
   * - DR-27
     - The plan says that widening adds no horizontal track, but it moves
       pads away from a column boundary and so opens the channel rows
       there. A room check on the compacted frame passed over dff_tg in a
       frame whose rows were closed only by its pads.
     - placements passed over that could route
     - The room is counted on the placement. A boundary has the five met1
       tracks, the two channel rows, and the n, p and upper p rows unless a
       contact at the boundary closes them. A gate has the met1 tracks, the
       n, p and upper p rows unless the end contact of a run that the gate
       starts or ends closes them (it always sits 0.215 um from the gate),
       and the channel rows only where it shares its pad with other gates.
       Only a placement over that room is passed over, with the place
       named. Both placements of fa_tg need 6 tracks at a gate that has 5.
     - tests/test_room.py (a boundary and a gate over their room, one short
       of it, end contacts, a pad group)
   * - DR-28
     - The negotiation does not settle on tight frames: on failing frames the
       count of contested elements wandered between about 100 and 500 for 40
       to 150 passes, and relaxing li1 spacing (not met1) made 7 of 14 such
       frames routable. The outcome on one frame changes with small changes
       of the costs.
     - cells wider than needed, full adders unrouted
     - A frame gets 6 passes without a new least count, the history step is
       3000, and a failed frame is widened beside every place with a
       contested element, by 0.115 um doubled at each widening. Of the
       settings tried on the full set, this one left the fewest netlists
       without a layout (dff_tg and fa_tg).
     - the full-set runs; the datasheet's synthesis tables
   * - DR-29
     - The Schmitt inverter's feedback devices put a VPWR contact in the n
       row and a VGND contact in the p row of one column, and each had to
       reach its rail across the channel in li1 or through a via to li1
       beside the rail.
     - wider cells
     - met1 on the track next to a rail may drop onto the rail.
     - skcell7t_schmitt_inv at 7 sites (8 at commit 8439e60); library
       sign-off drc and lvs
   * - DR-30
     - rnd_mux2_fold was written with exit 0 and two licon.5c errors at the
       second licon of a VPWR contact on a folded 0.75 um pfet: the
       diffusion ran 0.055 um past it, and at the end of a diffusion the
       side enclosure is only licon.5a's 0.04 um.
     - DRC-dirty cell written
     - A second licon needs licon.5c's 0.06 um of diffusion above it.
     - regression sign-off drc on rnd_mux2_fold
   * - DR-31
     - A copy with the 1.19 um row moved to 0.595 um made the step costs of
       vertical li1 negative, and the path trace followed a cycle of its
       predecessor map without end.
     - a build without end
     - Step costs are distances, every node is expanded once, and a trace
       that meets a node twice raises an error naming the net.
     - tests/test_route.py (a planted cycle, a grid with negative steps,
       and the moved-row copy built under a memory and time limit)

   * - DR-32
     - The one-rail rule for outputs refused tests/cases/grid/one_nfet.cdl,
       the probe of an li1 notch fill that once ended off the 5 nm grid,
       because its Y reaches VGND only.
     - a drawing probe lost
     - The probe's devices go to the stages after the reader directly
       (``synthesise_netlist``), since a column with an nfet alone occurs in
       legal cells too, and a test holds the file's refusal.
     - tests/test_grid.py
   * - DR-33
     - A net MID inside instance XI0 and a top-level net XI0_MID both
       became XI0_MID after flattening, which joined two nets silently.
       Found while the hostile inputs were written.
     - wrong netlist built
     - Such a clash is refused with both names.
     - tests/cases/bad/net_clash.cdl
   * - DR-34
     - gdsfactory keeps every cell it makes by name, so a second build of
       the same cell in one process raised ValueError from the drawing
       step, a traceback for any caller of ``build()``.
     - crash
     - The component is deleted once its GDS is written.
     - tests/test_build.py (the same cell built twice in one process, with
       equal GDS bytes)
   * - DR-65
     - At -40 C schmitt_dc's 2 us ramps overstate the DC hysteresis; its
       header said they followed the DC curve.
     - wrong claim
     - Its header and datasheet section 2.5 call them ramp figures.
     - no DC sweep runs

6. Review of the router's finish and the spread placements
==========================================================

A held-out set of 99 ordinary netlists, sized for a taller row so that
most devices fold in two, was built at commit 18ac23d: 66 were clean, 23
stopped in the router, 6 were written DRC-dirty with exit 0, and a 40-device
flip-flop found no placement. The router and the placement of cells that
need not be core were changed, and the cases below were worked through the
change. The probe named below routed 190 frames of 22 cells (the first
compaction and a widening of 0.115 um of three ties and two spread
placements each) with each router setting, on the working sources before
commit 8d1e9cf, seven processes on 8 cores; its output is not kept.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-40
     - The least-break placement of nand3b (two fingers a device) nests the
       internal nodes of both stacks, so six nets have terminals on both
       sides of its middle gate. Only the five met1 tracks carry a net
       past several pads, and no frame up to 13 sites routed, with 200
       passes or with a sequential router. The room check passes it,
       because it counts the channel rows and the n and p rows, which
       serve a short hop only.
     - netlists without a layout, cells far over their bound
     - A cell built without ``--core`` may take spread placements: the
       least track demand (nets with terminals on both sides of one gate
       or boundary) within two breaks over the least count, then the usual
       terms. They are routed first when the ties' least demand is 6 or
       more, and otherwise when no tie routes at its lower bound. nand3b
       takes 2 breaks and a demand of 2 and routes at 10 sites in 3
       passes. A core cell keeps the least break count.
     - tests/test_place.py (demand by hand, the demand term against the
       drawn demand, the break limit, a lower demand, searches without
       work); tests/test_build.py (spread
       placements in the route order); regression sign-off on nand3b,
       nor3b, a41oi, a32oi, o2111ai, o211ai, mux2i_cmos, rnd_2_11, xor3
       and dff_tg
   * - DR-41
     - The negotiation stopped after 6 passes without a new least count of
       contested elements, while the count still fell: in the probe with
       200 passes, frames routed after up to 177 passes, with up to 87
       passes between new least counts.
     - frames given up that route
     - The count was set from the probe: a frame is given up after 20
       passes without a new least count or after 80 passes. Of the 87
       frames that route within 200 passes, 78 route within these limits,
       and the narrowest routed frame of each cell is kept but for aoi222
       (14 sites against 13) and mux2i_cmos (no frame of the probe at 11
       sites).
     - the probe; the regression table of the datasheet
   * - DR-42
     - A cProfile run of a41oi's first frame (40 passes) spent 41 % of its
       time in the Python Dijkstra search and 22 % in numpy.add.at, and
       every net was routed again on every pass.
     - synthesis time, regression stage over its budget
     - SciPy's compiled Dijkstra search over the grid kept as compressed
       rows, pressure counted by bincount, only the nets with a contested
       element routed again, and the conflict sweep done in one pass for
       each layer. In the probe at 80 and 20 passes the router of commit
       18ac23d routed 77 frames in 250 CPU s, this one 78 in 98 s.
     - tests/test_route.py (search, trace, negative steps, conflict model);
       the probe
   * - DR-43
     - Frames of a failed placement were widened past the width already
       routed with another (c3 routed at 12 sites and then spent runs at
       13 to 18), and ``make regress`` took 306 s on 2 cores with 59
       netlists.
     - regression stage over its budget
     - Widening stops at the width already routed. A cell that need not be
       core is placed with 5, 1 and 1 deterministic seconds, 4 ties and
       16 router runs, and its spread placements with 2, 1, 0.5 and 0.5 s.
       ``make regress`` then took 258 s on the same 2 cores, and 227 s and
       269 s in .ci/run at commits 8d1e9cf and 78a5d0e.
     - tests/test_build.py::test_widening_stops_at_the_width_already_routed;
       the regression stage time of .ci/run (269 s at commit 78a5d0e,
       budget 5 minutes)
   * - DR-44
     - rnd_2_3 was written with exit 0 and li.6 broken at (0.23, 1.19): its
       pin crossing, reached through a via, was an li1 square of
       0.0289 um2. In the held-out set four cells broke li.6 (at a pin row
       or the n row) and two m1.1.
     - DRC-dirty cell written
     - A piece of li1 or met1 under its least area grows out of one side
       by what it lacks where it keeps clear of other nets and of other
       ports' pin keepouts. A piece that cannot grow, or a piece narrower
       than the layer's width (pieces that meet at a corner included),
       fails the pass, and the negotiation prices the net's shapes there.
     - tests/test_geometry.py (at the limit, 5 nm short, hemmed in, a met1
       via pad, corners in both orders); regression sign-off drc
   * - DR-45
     - A mutant of route.py with one comparison turned round drew a licon
       0.17 um square at y = 1.865 to 2.035 um over no diffusion, tap or
       poly in tielo and c2, and sign-off passed it, since the kit's decks
       have no rule for it.
     - wrong cell accepted
     - The build refuses a licon that does not lie wholly on diffusion,
       tap or poly, before any view is written.
     - tests/test_geometry.py, which builds a copy with
       tests/faults/second_licon_off_diffusion.patch and expects the
       refusal, and cases 5 nm past each edge
   * - DR-46
     - A tie of the held-out three-input XOR came back with one pad fewer
       than the least (2, 1, 12 against 2, 1, 13), and the build stopped.
       A literal for a shared pad or a join is implied one way only, so a
       term whose search ended FEASIBLE held the model's count rather than
       the drawn one.
     - crash of the placer
     - During the searches a term is held at or below the drawn count
       found. The tie search adds the clauses that make every term the
       drawn count (two fingers side by side with equal nets are joined,
       two neighbouring columns of one gate share a pad) and holds each
       term at the found placement's count.
     - tests/test_place.py (no solution whose terms differ from the drawn
       counts with the clauses, one without them; the ties of xor3)
   * - DR-47
     - A 40-device scan flip-flop with set, inside the device limit, ended
       with CP-SAT status UNKNOWN on the diffusion breaks after 79 s.
     - netlist within the limits refused by the placer
     - A search that finds nothing within its work limit keeps the
       placement found before it, the Euler trail seed for the first term,
       with status UNKNOWN, and a core cell is refused. sdfsbp is placed
       with 11 breaks (the exact search found 10 in 428 s of one core). It
       has no layout: each of its ties needs one more track than one
       boundary has.
     - tests/test_place.py::test_solver_without_work_keeps_the_seed;
       sdfsbp in the regression set, on the pending list
   * - DR-48
     - ``W=`` at the end of a line and ``+0.51`` on the next were read as a
       W without a value, because each line was split before the
       continuation was joined.
     - netlist refused
     - A continuation's text is joined to its card before the card is
       split, as SPICE does.
     - tests/test_cdl.py::test_continuation_without_space (five forms,
       two of which fail at commit 18ac23d)
   * - DR-49
     - fa_mirror, which routed at 31 sites at commit 18ac23d, has no
       layout: every frame of its placements (track demand 5 to 9) stops
       with 250 to 450 contested elements, and uniform widenings to 32
       sites with 200 passes and the router's settings left 29 or more.
     - a regression netlist lost
     - None yet. Its ties ask for 6 to 9 tracks, and the spread search
       found none under 5, the room of the met1 tracks, within its break
       limit and work. It stands on the pending list.
     - regression sign-off, on the pending list

   * - DR-50
     - With the spread placements' demand made exact, mux2i_cmos routed at
       12 sites and was written with exit 0, and the regression sign-off of
       .ci/run at commit 5379651 failed on m1.7: its met1 closed a hole of
       0.031 um2 round (3.825, 1.042), under the 0.14 um2 that the rule
       asks.
     - DRC-dirty cell written
     - A hole that a net's met1 encloses under the least area is filled
       with the net's met1, since no other net's met1 fits in it with its
       spacing. A fill that would come near one fails the pass all the
       same.
     - tests/test_geometry.py (a hole at the limit, 5 nm short, the hole of
       mux2i_cmos, a fill beside another net); regression sign-off drc

7. Review of hostile inputs
===========================

97 careless or hostile inputs were tried at commit 18ac23d; the cases below
did not refuse cleanly. Each case was run again by a probe script outside
the repository (one process per case, with HOME and TMPDIR in the case's
own folder), at commit ea59171 before the change and on the change; its
output is not kept.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-51
     - An inverter whose output net is VPB was built with exit 0 and LVS
       against the same file failed. VNB, VPWR and VGND as the output, and
       VPB on a gate, were built the same way.
     - wrong cell written
     - Each supply is read in its role only: VPB and VNB are bodies and
       nothing else, VPWR and VGND are never bodies, and a channel that
       joins VPWR to VGND (an output named after a rail) is refused.
     - tests/cases/bad/supply_vpb_output.cdl, supply_vnb_gate.cdl,
       supply_vpwr_output.cdl; tests/test_cdl.py
   * - DR-52
     - Lines were split with str.splitlines(), which also breaks at
       \\x0b, \\x0c, \\x1c to \\x1e, U+0085, U+2028 and U+2029: a card after
       one of them inside a comment was built as a device that netgen does
       not see, and every line number after a form feed was one too high.
     - wrong cell written
     - Only a line feed ends a line (CR LF and a lone CR too). A card may
       hold only printable ASCII, spaces and tabs; any other character
       outside a comment is refused with its line and column, named by its
       code point.
     - tests/test_cdl.py (eight separators, seven characters, the byte
       order mark, form feed line numbers)
   * - DR-53
     - OR-Tools' CpSolver took SIGINT as "stop the search", so Ctrl-C in
       placement gave exit 0 with the tie search cut short; after
       placement the interrupt left a traceback or killed the process.
     - cut-short cell written
     - The command takes SIGINT and SIGTERM itself (src/skcellsynth/
       interrupt.py): CP-SAT's catch is off, a watcher thread stops the
       running search on the wakeup pipe, and the handler raises in the
       main thread so that every clean-up runs. The command ends with one
       line and status 130 or 143.
     - tests/test_interrupts.py (each signal in placement and with the
       views half written, and SIGTERM to a batch)
   * - DR-54
     - SIGINT, SIGTERM and SIGKILL while the views were written left
       out/.views-XXXXXXXX behind, and no later build removed it.
     - files left behind
     - Each staging folder has a lock file held with flock while it lives;
       the next build into the same folder removes every staging folder
       whose lock is free or missing and leaves a live build's alone. A
       signal is held back while the pair is made or removed.
     - tests/test_interrupts.py (SIGKILL then a rebuild, the sweep with a
       live, a dead and a lockless folder)
   * - DR-55
     - /dev/zero was read whole and ended in a MemoryError traceback after
       19 s at commit 18ac23d (12.5 s in the probe at commit ea59171); a
       FIFO waited for a writer until killed.
     - hang, traceback
     - Only a regular file is read, opened without waiting and checked
       before a byte is taken, and the read stops one byte past 8 MiB; a
       file of more than 100,000 lines is refused.
     - tests/test_cdl.py (FIFO, /dev/zero, a folder, each limit and one
       past it)
   * - DR-56
     - A refused rebuild left the earlier GDS and LEF in --out, where
       they pass for the new output (batch removed them, build did not).
     - stale views
     - Every failed or interrupted build removes the cell's views; for a
       refused file the cell's name is found by a lenient scan of its
       cards, or else the file's stem.
     - tests/test_refusals.py
   * - DR-57
     - batch with two netlists of one cell name reported "2 of 2 cells
       built" and one overwrote the other.
     - silent overwrite
     - batch reads every cell's name first and refuses the pair before
       any build.
     - tests/test_refusals.py
   * - DR-58
     - A bad card was echoed raw and whole: a 20 MB line, NUL bytes,
       terminal escape sequences and a byte order mark.
     - terminal garbled
     - Every name or card quoted from the file, and the file's own name,
       is shown with each character that is not printable ASCII escaped
       and cut after 80 characters with the full length given.
     - tests/test_cdl.py, tests/test_refusals.py
   * - DR-59
     - A full disk gave the error without the file, a dangling --out link
       was reported as "File exists", and whole-file errors said "line 0".
     - misleading message
     - The LEF write and klayout's GDS write name the file and the
       system's reason (klayout's errno=28 becomes "No space left on
       device"); a dangling link is named with its target; a whole-file
       error names the file and no line.
     - tests/test_refusals.py, tests/test_cdl.py
   * - DR-60
     - Found while the batch was interrupted: a worker that ended with
       os._exit on a signal while it waited for a task kept the pool's
       queue lock, and the parent then waited for that lock for ever as
       it terminated the pool.
     - hang
     - A worker with no build raises SystemExit, which lets go of the lock
       and ends the worker without a traceback; one with a build raises
       Interrupted and cleans up.
     - tests/test_interrupts.py (SIGTERM to a batch); SIGINT and SIGTERM
       sent to the whole process group of a batch of five netlists in five
       runs of a script outside pytest
   * - DR-61
     - Found in .ci/run at commit 0fa6bc6: pytest's batch test with two
       jobs waited for ever. A new pool worker waited in the queue lock
       that the ending pool holds, and its SIGTERM went to the worker's
       watcher thread, so the main thread never woke to raise SystemExit.
     - hang
     - The watcher thread blocks SIGINT and SIGTERM, so the kernel gives
       them to the main thread, whose wait they interrupt.
     - tests/test_interrupts.py (the watcher's blocked signals read from
       /proc, which fails without the fix; a forked worker waiting on a
       held lock ends with 143 on SIGTERM, which passed without the fix
       too, as the kernel gave the signal to the main thread there)

8. Review of room in placement and the adder's netlist
=====================================================

The regression adder fa_tg was refused because its placements tied on
breaks, cut boundaries and pads needed more tracks at a gate than the
template has, while another placement of the same break count fitted. The
plan was changed so that the placer counts room and the adder's netlist is
written for it. The rows below are those of the review, each with the test
or run that covers it here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-35
     - The proof rule for core cells asked for all three placement terms.
       On fa_tg, placement took 73 CPU s and ended OPTIMAL, FEASIBLE,
       FEASIBLE, so a core adder would be refused.
     - blocks the core adder and the cells budget
     - A core cell's build fails unless the least break count among the
       placements that fit the room is proved (build.py); cut boundaries
       and pads break ties and their status is in the report. The room
       constraints join the model only where a term's least placement does
       not fit, which kept the regression builds near their earlier time.
     - tests/test_place_room.py (the pending rows of every core cell's
       unproved tie-breakers); skcell7t_fa_tg placed with --core at 6
       breaks, proved, in 126 CPU s with its routing (plan:cell:skcell7t_fa_tg
       in signoff/pending)
   * - DR-36
     - A room one track lower than compact.track_room passes over dff_tg's
       placements exactly at their room; a demand that undercounts lets
       fa_tg's two ties back in.
     - least-break placements refused, or the refused ones let back in
     - The model's room is track_room's (place.py, Model.hold_room): each
       net's crossing literal is exact, and a row may count as open only
       where it is open. track_room was replaced by the matching of DR-62.
     - tests/test_place_room.py: fa_tg's two ties refused, a dff_tg
       placement with 7 nets at 7 tracks accepted, the boundary and gate
       crowd cases of tests/test_room.py, 24 moved placements of fa_tg and
       dff_tg with both verdicts; a probe outside the repository compared
       the two with no disagreement on 1054 placements of ten regression
       netlists and the adder's netlist with a first encoding of
       linear constraints, and on 130 placements of five of them with the
       clause encoding now in place.py (output not kept)
   * - DR-37
     - Fitting is necessary, not sufficient: a rewritten adder that fits
       may still have no layout.
     - the adder may stay without a layout
     - A rewrite is kept only when a least-break placement routes and
       passes drc and lvs.
     - Not met: skcell7t_fa_tg fits at its least break count and does not
       route (signoff/pending, plan:cell:skcell7t_fa_tg); make adder tries
       it in CI. A probe found one cause that the room does not count: a
       gate whose net must reach its pad over its own output's strap lands
       on the pad's via, which takes two of the five met1 tracks there,
       and an output pin beside it takes a third
   * - DR-38
     - 18 sites cannot be met at least breaks: width is at least 0.95 +
       0.43 (k - 1) + 0.52 b um.
     - wrong area claim
     - The adder's target is the lower bound of its own netlist; an
       inverter is duplicated only where room requires it.
     - skcell7t_fa_tg needs no duplicated inverter for room (its least
       break count has fitting placements); its width stays pending with
       its layout
   * - DR-39
     - "Name the place with the largest excess" cannot be done when the
       search ends with no placement, and a search that runs out of work
       proves nothing.
     - empty or wrong diagnosis
     - With no fitting placement found, the placer solves again without the
       room, minimising the largest excess (the seed stands in if that
       search finds nothing), names that placement's worst place, and says
       whether none fits was proved or the work ran out.
     - tests/test_place_room.py (fa_tg with almost no work); no netlist
       with a proof that none fits was found (signoff/pending,
       miss:tests:no_fit_proved)

9. Review of the change for dense cells
=======================================

At commit 141759f no netlist of 22 to 40 devices with many nets crossing
the middle of the cell routed. An exact model of routing on the router's
grid proved the adder's chosen frame unroutable, and a count of the nodes
at each x of the grid showed why. The room count was rewritten on the
router's grid and placement now learns from the places where a frame is
short. The rows below are those of that review, each with the test or run
that covers it here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-62
     - The room count gave one net more than one node: the nodes that a
       net's own contact or pad closes were each counted, though the net
       crosses on one. In the adder's unwidened frame, x = 3.910 um counted
       9 nodes for 8 nets where a matching gives 7.
     - frames with no routing were routed; the licon rule never fired
     - src/skcellsynth/room.py matches the crossing nets at every x of the
       grid to the nodes each may use: a net's own closed nodes serve it
       once, R1, PAD and R2 together serve at most two nets, and a node
       within spacing of two nets' shapes serves none. The frame count runs
       on every compacted frame before the router, and the placer's model
       holds the same matching at each boundary and gate side
       (room.placement_room, place.Model.hold_room). compact.track_room is
       gone.
     - tests/test_room.py (x = 3.795 um, 8 nets for 5 nodes; x = 3.910 um,
       9 by a plain count and 7 by the matching; a place at its count and
       one net over); tests/test_place_room.py (the model's verdict against
       room.check_placement on stored and moved placements);
       tests/test_cuts.py (no frame reaches the router short of nodes).
       The exact study's answer on the adder's frames is in the datasheet
       (section 2.2)
   * - DR-63
     - A single licon on the VPWR contact at 3.915 um frees no node: XN's
       and CINB's p contacts at 3.130 and 4.345 um confine VPWR's row P to
       3.470 to 4.005 um, so its climb to the rail takes P2 at 3.795 um.
     - the promised node is taken by VPWR itself
     - A VPWR contact is kept to one licon (compact.Frame.single_licons)
       only where its second licon closes P2 at a short place and row P
       leaves it an exit to the rail at least 0.34 um from every such
       place; the count charges P2 to VPWR elsewhere (room.vpwr_exits).
     - tests/test_room.py (the single-licon contact at 3.915 um charged to
       VPWR at 3.795 um, and not far from its window); tests/test_cuts.py
       (a second licon dropped where that frees the node on a c3
       placement, kept where the row leaves no exit on a nor4 one)
   * - DR-64
     - Widening opens li1 nodes where it moves pads and contacts apart,
       so a placement short in its unwidened frame can fit when wider. The
       adder's placement of commit 141759f was short at 9 places at 20
       sites and at 7 at 44 sites.
     - a placement that fits when wider is cut, and use case 1 may fail
       for nothing
     - The placer's model counts only the shapes that no widening moves
       off a place (nearly the most room any width gives; the datasheet,
       section 2.2, names the two exceptions). A frame short at a
       place is widened beside it, with no router run, up to the lower
       bound plus ROOM_CAP sites (4); a placement still short there, or
       still contested on the widest frame tried, is cut at that place
       (the columns on either side and the nets that cross there), and the
       placer solves again at the same break count, up to CUTS cuts (4).
       A core cell whose least-break placements are all cut fails.
     - tests/test_cuts.py (a placement short unwidened and routed within
       the cap; one short at its cap passed over with its places; the
       widenings for room at and one past their count; the
       model's cut against cut_forbids on moved placements; o211ai cut
       once and routed; schmitt_buf at and past the cut limit; nand2 with
       every least-break placement cut fails); skcell7t_fa_tg routed after
       two cuts (datasheet, section 2.2)

10. Changes found by the decks in the first part
================================================

The first cells were taken through sign-off's Magic and KLayout decks, which
moved the template in the places listed below. Each change was made in the
template and the rule named, and no check was eased.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - item
     - what the decks showed
     - change
   * - implant edges
     - A tap beside a logic cell put nsdm of one cell and nsdm of the other
       corner to corner at y = 1.215 um, and likewise psdm (KLayout nsdm.1,
       nsdm.2, psdm.1, psdm.2).
     - nsdm stops at 0.87 um (0.125 um above the n strip) and psdm starts at
       1.215 um. Both run 0.19 um past the row edges in every cell, the tap
       included, and like implants of tap and logic cells keep 0.38 um
       across the corner.
   * - tap width
     - Between those bands the p tap is 0.395 um tall, short of licon.7's
       0.12 um at both ends of a licon in y, and a one-site tap is only
       0.19 um wide (Magic licon.7).
     - skcell7t_tap is two sites wide and takes licon.7 in x, with one licon
       per tap. The kit's tapvpwrvgnd_1 is one site.
   * - routing rows
     - The channel holds one li1 row beside the pads, so transmission-gate
       nets could not all cross it.
     - n contacts sit at 0.43 um and p contacts at 1.61 um. A p contact off
       VPWR keeps one licon, which frees an li1 row at 2.03 um. met1 runs on
       the block's tracks at 0.51, 0.85, 1.19, 1.53 and 1.87 um, with vias
       from every li1 row and every poly contact pad (section 5).
   * - transmission-gate XOR
     - Every input must drive gates only, so B cannot feed a transmission
       gate directly.
     - skcell7t_xor2_tg buffers B (12 devices). It is 12 sites wide against
       the kit's 7, because most columns have channel straps on both sides
       and each pad must keep 0.34 um from them. With the cut boundaries
       ranked before the breaks it was 11 sites with 3 breaks. Use case 1
       ranks the breaks first (DR-14), which costs one pad and one site on
       this cell.
   * - width steps
     - Two fingers of unequal width on shared diffusion at the 0.36 or
       0.43 um pitch left the wider finger's step 0.135 or 0.205 um past its
       own gate (Magic and KLayout poly.7, 0.25 um). Found on nand3_taper
       and inv_par_mixed, two netlists written to probe the synthesiser.
     - Gates across a width step keep 0.475 um between centres (poly.7 plus
       poly.4 and the gate). Both netlists are in the regression set, and
       tests/test_compact.py holds the pitch.
   * - off-grid fills
     - A notch fill taken from the bounding box of a Euclidean spacing pair
       ended where a circle round a corner cut the far edge, off the 5 nm
       grid (KLayout x.1b on a clocked inverter and a one-nfet cell).
     - A fill spans only the stretch where the two edges face each other,
       and the build refuses any drawn vertex off the grid
       (tests/test_grid.py, tests/test_route.py).

11. Found sound
===============

The nwell spacings, the 0.43 um contacted pitch, the li1 rail with an mcon
at every site, the track file and the 7 x 0.34 um row hold as planned, and
the 0.42 um device floor matches the smallest bin of the kit's models. The
Liberty conventions follow the kit's hd Liberty, and the dropped-licon and
swapped-pin faults fail LVS once the cells pass DRC. CP-SAT with one worker
and a fixed seed, with single-threaded ngspice, gives repeatable views, and
both the exact column search and characterisation (about 1,500 table points
per corner) fit the budget.
