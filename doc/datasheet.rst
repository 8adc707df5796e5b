==================
skcell7t datasheet
==================

1. Template
===========

Every skcell7t cell sits on one row template of seven 0.34 um tracks, drawn
in the SKY130 process (sky130A) with sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8 at L = 0.15 um. The template does not abut
sky130_fd_sc_hd, so it has its own site (lef/skcell7t_site.lef) and track
file (flow/tracks.info). All numbers in this section are design values from
src/skcellsynth/template.py, derived there from the rule table in
src/skcellsynth/rules.py and held by tests/test_template.py.

1.1 Row
-------

The fixed dimensions of the row are listed below.

================================  =============================================
item                              value
================================  =============================================
cell height                       2.38 um (7 x 0.34 um)
site                              skcell7t_site, 0.46 x 2.38 um, CORE, SYMMETRY Y
met1 rails                        0.48 um wide, centred on the bottom (VGND) and top (VPWR) edges
li1 rails                         0.17 um wide, centred on each edge, mcon at every site
pin grid                          li1, x = 0.23 + 0.46 i, y = 0.51 to 1.87 in steps of 0.34
nwell                             1.12 to 2.57 um, 0.19 um past both sides
nsdm, psdm                        -0.19 to 0.87 um and 1.215 to 2.57 um
cell marker                       areaid.standardc (81/4) over the whole cell
================================  =============================================

1.2 Heights
-----------

The heights inside the cell follow from the rules below, with y measured from
the bottom edge.

=========================  ===============  ===============================================
item                       y (um)           governing rules
=========================  ===============  ===============================================
n diffusion strip          0.235 to 0.745   poly.8 and poly.2 across the row edge
n contact licon            0.345 to 0.515   licon.5a, li.5 below the 0.85 pin row
poly contact licon         0.935 to 1.105   licon.14 (0.19 to n diffusion)
psdm edge                  1.215            licon.9 (0.11 from the poly licon)
nwell edge                 1.12             difftap.9 (0.34 from n diffusion), difftap.8
p diffusion strip          1.34 to 2.145    Magic licon.9 + psdm.5a (0.235 from the poly licon)
p contact licon            1.525 to 1.695   li.5 above the 1.19 pin row
=========================  ===============  ===============================================

The largest single finger is 0.51 um for an nfet and 0.805 um for a pfet.
The smallest finger of a folded device is 0.42 um, the smallest bin of the
kit's models at L = 0.15 um. A single nfet may be as narrow as 0.36 um, which
is legal under areaid.standardc, but a pfet below 0.42 um is refused because
the models have no bin there and its diffusion contact enclosure (licon.5a,
licon.5c) does not fit. Totals with no legal folding are refused with
their allowed ranges, as listed below.

=======  ===================  =======================================================
device   finger range (um)    totals with no legal folding (um)
=======  ===================  =======================================================
nfet     0.42 to 0.51         0.51 to 0.84, 1.02 to 1.26, 1.53 to 1.68, 2.04 to 2.10
pfet     0.42 to 0.805        0.805 to 0.84
=======  ===================  =======================================================

1.3 Compaction distances
------------------------

Gate positions are placed on the 0.005 um grid at the distances below, and the
cell width is rounded up to whole sites. A row of k contacted gates with no
break is therefore 0.95 + 0.43 (k - 1) um.

==================================================  =========  ==================================
between                                             um         from
==================================================  =========  ==================================
gate centres with a diffusion contact between       0.43       poly.1a, licon.11, licon.1
gate centres on shared diffusion without contact    0.36       poly.1a, poly.2
gate centres across a diffusion break               0.95       contacted ends, difftap.3
outermost gate centre and the cell side             0.475      contacted end, half of difftap.3
two poly contact pads                               0.48       licon.8, poly.2
a pad and an li1 strap crossing the channel         0.34       li.1, li.3
gate centres across a width step                    0.475      poly.7, poly.4, poly.1a
==================================================  =========  ==================================

A width step is a junction where fingers of unequal width share diffusion.
The wider finger stops 0.075 um short of the narrower one's gate (poly.4),
and its step must still lie 0.25 um past its own gate (poly.7).

1.4 Taps
--------

skcell7t_tap ties VPB to VPWR with an n tap under the top rail and VNB to
VGND with a p tap above the bottom rail. The latch-up rule allows 15 um from
any diffusion to a tap of its own well, and the template gives OpenROAD's
``tapcell -distance`` the value 14 um. Under the pattern that the installed
OpenROAD places at that distance, the worst distance with the two-site
skcell7t_tap is 14.26 um for blocks 14.72 to 100 um wide
(``worst_tap_distance`` of src/skcellsynth/taps.py at commit 473af96, called
for four-row cores 14.72, 20 and 60 um wide; tests/test_taps.py holds it to
the 15 um limit and the pattern to tests/cases/tap_pattern_openroad.txt). A core narrower than 14.72 um gets no
tap from tapcell at all, and that case is kept as an expected failure.

2. Cells
========

2.1 Widths
----------

The cells built so far are listed below with their width beside the nearest
sky130_fd_sc_hd cell. The skcell7t row is 2.38 um high and the kit's is
2.72 um, so the area ratio is lower than the site ratio. Widths and areas
come from ``signoff run signoff/skcell7t.toml`` in the ``make test`` stage of
.ci/run at commit c8ae0b5 (figures area_um2, sites_* and area_ratio_*).

====================  =====  ==========  ===============  =========  ===========
cell                  sites  area (um2)  kit cell         kit sites  area ratio
====================  =====  ==========  ===============  =========  ===========
skcell7t_inv_x1       3      3.2844      inv_1            3          0.875
skcell7t_xor2_tg      12     13.138      xor2_1           7          1.5
skcell7t_latn         12     13.138      dlxtn_1          12         0.875
skcell7t_c2           12     13.138      none             -          -
skcell7t_c2r          15     16.422      none             -          -
skcell7t_schmitt_inv  8      8.7584      none             -          -
skcell7t_tap          2      2.1896      tapvpwrvgnd_1    1          (not compared)
skcell7t_fill_x1      1      1.0948      fill_1           1          (not compared)
skcell7t_fill_x2      2      2.1896      fill_2           2          (not compared)
====================  =====  ==========  ===============  =========  ===========

skcell7t_xor2_tg is wider than the kit's cell for three reasons. Every input
drives gates only, so B is buffered before the transmission gates and the
cell has 12 devices in 6 columns. Most columns have li1 straps across the
channel on both sides, and each poly contact pad keeps 0.34 um from them.
The placer also ranks the diffusion breaks first, as use case 1 requires,
and the least count of 2 breaks needs 6 pads. With the cut boundaries
ranked first the cell had 3 breaks and 5 pads and was 11 sites wide. Its
lower bound, the least compaction without straps over its tied placements,
is 9 sites.

2.2 Placement and synthesis
---------------------------

Each cell is synthesised from its CDL in tests/cases on one core. The
placer chooses the pairing of n and p fingers into columns of their gate
net, the column order and every flip in one CP-SAT model, with one worker,
a fixed seed and a deterministic work limit. It minimises the diffusion
breaks (n strip and p strip together) first, then the column boundaries
cut in either strip, then the poly contact pads, each held at its least
value while the next is minimised. It then lists up to 16 placements that
tie on all three, mirror images left out. The build compacts each tie,
routes them in order of their demand for horizontal tracks (the most nets
that must cross one column boundary) and then of their first compaction,
and keeps the narrowest that routes, within 36 router runs for the cell.
The lower bound is the least compaction without li1 straps in the channel
over the same ties. A library cell is built with ``--core``, which fails
unless all three terms were proved least.

The exact reference (src/skcellsynth/place_exact.py) finds the least break
count over every pairing, order and flip by a best-first search over
columns, and fails when it has not proved the count within 2,000,000
expanded states. It is held to plain enumeration on netlists of up to 6
columns by tests/test_place_exact.py, which also holds the placer's break
count to it on every library and regression netlist (use case 1).

The table below gives the placement of each library cell with logic. The
rows of skcell7t_xor2_tg and skcell7t_inv_x1 are from ``make bench`` at
commit 04004ef, and those of the four sequential and ratioed cells from
``.venv/bin/python scripts/bench_synth.py`` on their four netlists at commit
c8ae0b5, with the cut boundaries and pads from the reports of ``make`` at
that commit. Least is the exact reference's count. Ties is the number of
tied placements listed, and tried is how many of them the build sent to
the router.

====================  =======  =======  ======  =====  ==========  ====  ====  ======
cell                  devices  columns  breaks  least  boundaries  pads  ties  tried
====================  =======  =======  ======  =====  ==========  ====  ====  ======
skcell7t_xor2_tg      12       6        2       2      2           6     4     2
skcell7t_inv_x1       2        1        0       0      0           1     2     1
skcell7t_latn         12       6        2       2      2           6     4     1
skcell7t_c2           12       11       1       1      1           4     1     1
skcell7t_c2r          14       12       1       1      1           6     1     1
skcell7t_schmitt_inv  6        4        1       1      1           3     8     3
====================  =======  =======  ======  =====  ==========  ====  ====  ======

Every term of every cell was proved least (status OPTIMAL), and all ties
were listed. The widths and CPU times of the same runs are given below. The
times are of ``skcellsynth.build.synthesise()``, one run, imports excluded
(importing skcellsynth and gdsfactory took a further 5.5 s). The nets with
met1 come from the cells' reports of ``make`` at commit 52f5676 for the
first two cells and at commit c8ae0b5 for the others.

====================  =====  ===========  ==============================  =========  =========  =======
cell                  sites  lower bound  nets with met1                  place (s)  exact (s)  CPU (s)
====================  =====  ===========  ==============================  =========  =========  =======
skcell7t_xor2_tg      12     9            A, AN, BB, BN, Z                1.55       0.01       12.90
skcell7t_inv_x1       3      3            none                            0.01       0.00       0.15
skcell7t_latn         12     10           DN, G, GATE_N, Q_N, S, X        1.09       0.01       6.85
skcell7t_c2           12     12           P1, Y, Z                        1.89       0.02       3.49
skcell7t_c2r          15     13           B, P1                           6.90       0.05       9.33
skcell7t_schmitt_inv  8      6            A, W, Y                         0.40       0.00       41.57
skcell7t_tap          2      -            none                            -          -          0.00
skcell7t_fill_x1      1      -            none                            -          -          0.00
skcell7t_fill_x2      2      -            none                            -          -          0.00
====================  =====  ===========  ==============================  =========  =========  =======

Of the eight placements of skcell7t_xor2_tg with 2 breaks (the four ties
and their mirror images), each routed alone with up to six widened frames,
four route at 12 sites, two at 13 and two do not route (a script run at
commit 42a2fa0, not kept). skcell7t_xor2_tg and skcell7t_schmitt_inv miss
the synthesis target of 10 s of CPU, nearly all of it in routing, and
signoff/pending lists them. Five of the Schmitt inverter's eight ties
cannot be compacted (the compaction model is infeasible). The other three do not route in their unwidened frames, and all
three route in widened frames, which take 17 router runs in all. The
narrowest, 8 sites, is kept.

In-cell met1 runs on the block's met1 tracks (y = 0.51, 0.85, 1.19, 1.53
and 1.87 um). Every li1 row has vias to the track it lies on or beside, and
every poly contact pad has a via that joins the tracks at 0.85 and 1.19 um.
A port's own met1 is written to the LEF in its PIN, and other nets' met1 as
OBS. Every port keeps one pin crossing whose via pad, as the block's router
would draw it, is clear of other nets' met1. When routing ends, the router
walks every net from its first terminal through its li1, mcon and met1 and
stops the build if a terminal is not reached or two nets touch. This is the
synthesiser's own check and does not replace LVS.

2.3 Ports
---------

The signal ports of the cells are listed below. Every cell also has VPWR,
VGND, VPB and VNB, except the tap, which has only the two rails.

====================  =========  =========  =====================================
cell                  port       direction  function
====================  =========  =========  =====================================
skcell7t_inv_x1       A          input
skcell7t_inv_x1       Y          output     Y = !A
skcell7t_xor2_tg      A, B       input
skcell7t_xor2_tg      Y          output     Y = A ^ B
skcell7t_latn         D, GATE_N  input
skcell7t_latn         Q_N        output     Q_N = !D while GATE_N is low, held
skcell7t_c2           A, B       input
skcell7t_c2           Y          output     Y = A when A = B, held otherwise
skcell7t_c2r          A, B       input
skcell7t_c2r          RESET      input      active high
skcell7t_c2r          Y          output     0 while RESET is high, else as c2
skcell7t_schmitt_inv  A          input
skcell7t_schmitt_inv  Y          output     Y = !A with hysteresis
====================  =========  =========  =====================================

2.4 Sequential and ratioed cells
--------------------------------

skcell7t_latn is the latch that blocks the request signal while a detector
pulse is high, so its gate is active low. D is inverted first so that every
input drives gates only. The inverted data passes an input transmission
gate to node S while GATE_N is low, and S drives Q_N through two inverters.
While GATE_N is high a feedback transmission gate joins Q_N back to S, which
closes the loop. All devices are 0.51 um nfets and 0.80 um pfets except the
feedback gate (0.42 um each). In one transient run at tt with 5 fF on Q_N
(``ngspice -b`` on the netlist that ``signoff extract`` wrote from the
layout of commit c8ae0b5, with a deck outside the project that is not
kept), Q_N followed !D while GATE_N was low, held through two D edges while
GATE_N was high, and D rising to Q_N falling took 175 ps.

skcell7t_c2 is a static Muller C-element. The state node Z is pulled down by
two series 0.51 um nfets and up by two series 2.40 um pfets (three fingers
each), and an output inverter restores Y. The feedback inverter holds Z and
must be weak because L stays at 0.15 um. It is a stack of four 0.42 um nfets
and two 0.42 um pfets, all on Y. The pull-ups are three fingers wide because
Z must rise against the nfet stack at sf. In schematic decks run with
``ngspice -b`` while the cell was sized, before commit c8ae0b5 (not kept), one finger per pfet left Z at 0.55 V at sf, 1.80 V and
25 C, and two fingers flipped Y only after 608 ps at sf, 1.60 V and -40 C.
skcell7t_c2r replaces the output inverter with a NOR2 of Z and RESET. While
RESET is high Y is 0 and the feedback inverter pulls Z high unless A and B
are both high, so every node is known when RESET falls. Its stacks are
balanced (A is the outer device of the n stack, B of the p stack). The same
arrangement in skcell7t_c2 and the unbalanced one in skcell7t_c2r are kept
as regression netlists (c2_balanced and c2r_outer, section 3).

skcell7t_schmitt_inv is the six-device Schmitt inverter. Two series 0.51 um
nfets and two series 0.80 um pfets form the inverter. The feedback nfet
(0.84 um, two fingers) joins the middle of the n stack to VPWR and the
feedback pfet (0.80 um) the middle of the p stack to VGND, both gated by Y.
The feedback nfet lies between 0.84 and 1.02 um, so the same device at half
width is still one legal finger.

2.5 Benches
-----------

The benches in benches/ are run by sign-off on the netlists it extracts from
each layout. ``signoff run signoff/skcell7t.toml`` runs them at its two
corners. signoff/skcell7t_skew.toml includes that configuration and adds two
skew corners, and ``signoff run signoff/skcell7t_skew.toml --only spec``
(the skew run) runs every bench at all four corners with the same models,
seed and header and judges every specification row there. The skew corners
are placed at the low supply and cold, where the feedback device's share of
a ratioed fight is largest. The corners are listed below.

================  =======  =======  ===========  ====================
corner            process  supply   temperature  run by
================  =======  =======  ===========  ====================
tt_025C_1v80      tt       1.80 V   25 C         both runs
ss_100C_1v60      ss       1.60 V   100 C        both runs
sf_n40C_1v60      sf       1.60 V   -40 C        skew run
fs_n40C_1v60      fs       1.60 V   -40 C        skew run
================  =======  =======  ===========  ====================

The schmitt_dc bench ramps A from 0 to VDD in 2 us and back in 2 us, and
takes the upper and lower thresholds where Y crosses VDD/2. A .dc sweep is
not used, because in sign-off's simulator set-up every sweep point was
solved again from gmin stepping and landed on the other branch of the loop.
The table below gives the thresholds and hysteresis from the skew run in the
``make test`` stage of .ci/run at commit 3e7d570 (hysteresis from
spec/values.csv, thresholds from the bench's run.log at each corner). The
last column is the hysteresis with the feedback nfet at half width (one
0.42 um finger), from the faults item of ``signoff run
signoff/skcell7t.toml`` in the same stage, which runs the faulty copy at tt
and ss only.

================  ===============  ===============  ==============  =====================
corner            upper (V)        lower (V)        hysteresis (V)  at half width (V)
================  ===============  ===============  ==============  =====================
tt_025C_1v80      1.247            0.629            0.618           0.536
ss_100C_1v60      1.110            0.604            0.506           0.448
sf_n40C_1v60      1.113            0.425            0.688           not run
fs_n40C_1v60      1.172            0.542            0.629           not run
================  ===============  ===============  ==============  =====================

The hysteresis is least at ss_100C_1v60, and there the window between the
half-width device and the design runs from 0.448 to 0.506 V. The datasheet
hysteresis is its middle, **0.477 V**, which the row schmitt_hysteresis of
signoff/skcell7t.toml holds at every corner of the skew run. The window is
judged from both sides by sign-off. The row fails when the design falls
below 0.477 V at any corner, and the faults item fails unless the half-width
copy falls below it, which it does at ss_100C_1v60 only. At sf and fs the
half-width copy gave 0.601 and 0.573 V (``make window`` in the ``make
test`` stage of .ci/run at commit c8ae0b5, a target since removed), so it
would not be caught there.

The c2_margin bench holds A high and B low while both C-elements hold Y
high, pulls skcell7t_c2r low with RESET, and then flips both elements with
A leading B by 0.5 ns, so that B completes each agreement. Each flip is
timed from B at VDD/2 to Y at VDD/2 with 5 fF on Y and 60 ps input edges.
The detector pulse must be longer than the limit, 450 ps at every corner.
The table below gives the flip times from the skew run's spec/values.csv at
the same commit.

================  ==========  ==========  ===========  ===========  =============
corner            c2 rise     c2 fall     c2r rise     c2r fall     c2r RESET
================  ==========  ==========  ===========  ===========  =============
tt_025C_1v80      188 ps      139 ps      260 ps       160 ps       65 ps
ss_100C_1v60      293 ps      194 ps      387 ps       222 ps       97 ps
sf_n40C_1v60      226 ps      264 ps      389 ps       304 ps       59 ps
fs_n40C_1v60      239 ps      169 ps      329 ps       193 ps       82 ps
limit             450 ps      450 ps      450 ps       450 ps       150 ps
================  ==========  ==========  ===========  ===========  =============

The slowest flip is skcell7t_c2r rising at sf, 61 ps inside the limit. Its Y
rises through the two series pfets of the NOR2, which is why it is slower
than skcell7t_c2.

3. Regression netlists
======================

The synthesiser is also run on netlists that are not library cells but carry
the shapes of an ordinary library. They are kept in tests/cases/regress/ and
signed off for drc, lvs and lef only, by ``signoff run
signoff/regress.toml --only drc,lvs,lef``. The table below gives each
netlist's width, lower bound, break count, ties, the ties routed (tried)
and CPU time from ``make bench`` at commit 04004ef, except the last six
rows. Every break count equals the exact reference's least in the same
run, and the netlists without a layout show the least. The sign-off result
is from the ``make test`` stage of .ci/run at commit c8ae0b5, which ended
SIGNOFF PARTIAL (only drc, lvs and lef are run) with every failing item
listed in signoff/pending.

=============  =========================================  =====  =====  ======  ====  =====  =======  =============
netlist        shape                                      sites  bound  breaks  ties  tried  CPU (s)  drc, lvs, lef
=============  =========================================  =====  =====  ======  ====  =====  =======  =============
nand2          two series nfets                           4      3      0       2     1      0.61     pass
nand3          three series nfets                         5      4      0       2     1      1.03     pass
nand4          four series nfets                          7      5      0       2     1      1.29     pass
nor2           two series pfets                           4      3      0       2     1      0.45     pass
nor3           three series pfets                         5      4      0       2     1      0.89     pass
nor4           four series pfets, each folded             15     9      0       6     6      132.05   pass
aoi21          series-parallel stacks                     6      4      0       2     1      2.15     pass
oai21          series-parallel stacks                     6      4      0       2     1      1.30     pass
aoi22          two series pairs in parallel               7      5      0       4     3      6.18     pass
a31oi          three-high stack beside one device         7      5      0       2     1      2.98     pass
o2bb2ai        inverted inputs into an OAI                9      7      1       10    1      8.52     pass
aoi222         three series pairs, pfets folded           16     13     1       16    3      41.53    pass
xor2_cmos      static XOR with input inverters            12     9      1       7     5      93.81    pass
xnor2_cmos     static XNOR with input inverters           none   -      1       -     -      failed   no layout
inv_par_n      two parallel nfets on VGND                 3      3      0       4     1      0.05     pass
inv_par_mixed  parallel nfets of unequal width            4      4      0       8     1      0.22     pass
inv_m2         devices with m = 2                         3      3      0       4     1      0.08     pass
nor2_m3        devices with m = 3                         8      7      0       2     1      0.43     pass
nor2_m4        devices with m = 4                         10     9      0       2     1      0.84     pass
inv_fold_n     nfet folded into two fingers               3      3      0       4     1      0.06     pass
inv_p3         pfet folded into three fingers             4      4      0       2     1      0.08     pass
inv_p0p42      pfet of 0.42 um, the narrowest accepted    3      3      0       2     1      0.14     pass
nand2_fold     series nfets, each folded in two           6      5      0       2     1      0.31     pass
nand3_fold_n   more n fingers than p fingers per gate     9      7      0       4     1      6.30     pass
nand3_taper    stacks of tapered widths                   5      5      0       2     1      1.11     pass
buf_fold       two stages, the second folded              5      5      0       1     1      0.30     pass
buf_x4         output stage of four fingers               7      6      0       1     1      0.39     pass
latch_tg       transmission-gate latch                    12     10     2       4     1      4.10     pass
sr_nand        cross-coupled NAND2 pair                   7      5      0       1     1      1.30     pass
dff_tg         transmission-gate flip-flop                none   -      6       -     -      failed   no layout
maj_mirror     mirror majority gate                       9      7      0       2     2      16.18    pass
inv_clocked    clocked inverter                           7      6      1       4     1      1.33     pass
mux2i          two clocked inverters on one output        10     9      2       14    1      8.76     pass
fa_tg          transmission-gate full adder, 30 devices   none   -      6       -     -      failed   no layout
fa_mirror      mirror full adder, 28 devices              none   -      2       -     -      failed   no layout
inv_weak       three same-gate devices in series per row  4      4      0       2     1      0.20     pass
c3             three-input C-element, stacked keeper      21     11     1       8     6      260.48   pass
schmitt_buf    Schmitt stage and output inverter          10     7      1       8     4      98.89    pass
latch_loop     latch whose feedback gate is fed by Q_N    12     11     3       2     2      8.02     pass
c2_balanced    C-element with balanced stacks             none   -      1       -     -      failed   no layout
c2r_outer      reset C-element, A outer in both stacks    none   -      1       -     -      failed   no layout
=============  =========================================  =====  =====  ======  ====  =====  =======  =============

The last six rows carry the shapes of the sequential and ratioed cells.
They come from the reports of ``make regress`` at commit c8ae0b5 (CPU time
of each build, several builds at a time on separate cores), and their
break counts equal the exact reference's in tests/test_place_exact.py.
The same run gave every older netlist the width listed above. c3 is sized
for tt only, and at sf, 1.60 V and -40 C its keeper holds Z at 0.26 V in a
schematic deck run with ``ngspice -b``. A variant with four keeper nfets,
which flips there, did not route in ``skcellsynth build``. Both runs were
made by a helper on the working sources before commit c8ae0b5,
and are not kept.

Every netlist that routes passes drc, lvs and lef, and every placement was
proved least in all three terms. Six netlists have no layout, and each
stands in signoff/pending with its reason. c2_balanced cannot be compacted,
and c2r_outer does not route within its 36 router runs. The flip-flop dff_tg and the
30-device adder fa_tg reach the placer's work limit on the cut boundaries
and pads (status FEASIBLE). The one placement of dff_tg that was listed
cannot be compacted, because a poly contact pad finds no room between the
straps around it. fa_tg, fa_mirror and xnor2_cmos do not route within the
cell's 36 router runs. nor4, xor2_cmos, aoi222 and maj_mirror miss the
synthesis target of 10 s of CPU, nearly all of it in routing.

Ranking the breaks first changed the widths of nine netlists against
``make bench`` at commit b8ddee4, where the cut boundaries were ranked first.
aoi22, o2bb2ai, mux2i, nor3 and inv_p3 are one site narrower and aoi222 is
9 sites narrower. xor2_cmos and latch_tg are one site wider, and xnor2_cmos, which
was 10 sites wide, no longer routes. The mirror adder fa_mirror joined the
set once the placer chose the pairing inside its search.

The netlists nand2, nand3,
nor2, nor3, aoi21, oai21, aoi22, inv_par_n, inv_m2, inv_fold_n, nand2_fold,
buf_fold, latch_tg, maj_mirror and inv_clocked were checked once in ngspice
at tt (DC truth tables, and a transient run for the latch and the clocked
inverter) outside the project's tests, and those runs are not kept. The
function of the others was not simulated.

4. Sign-off status
==================

``signoff run signoff/skcell7t.toml`` in the ``make test`` stage of .ci/run
at commit 3e7d570 ended SIGNOFF OPEN.
The items that were run and passed are listed below, with what each leaves
out as sign-off itself notes.

============  ===================================================  ==============================================
item          judged                                               not checked
============  ===================================================  ==============================================
drc           all nine cells, with Magic's full rules and KLayout  antenna rules, density rules
abutment      every side-by-side pair and flip of the nine         above and below only a sample of pairs
lvs           all nine                                             the tap's ties to the wells, in its own cell
pex           all nine                                             wire resistance (capacitance only)
lef           all nine                                             none noted
original      the six cells with devices                           the tap and the fillers, which have no device
spec          six rows at tt and ss (section 2.5)                  sf and fs, which the skew run judges
faults        D and GATE_N swapped on skcell7t_latn (caught by     none noted
              lvs), the Schmitt feedback nfet at half width
              (caught by the row schmitt_hysteresis at ss)
rebuilt       the nine committed LEF views                         none noted
lock          the copy of the specification's limits               none noted
============  ===================================================  ==============================================

The skew run in the same stage ended SIGNOFF PARTIAL, because it runs the
item spec alone. It judged the same six rows at all four corners, and the
rows detector_pulse_mismatch and completion_margin were open there too.

The items routed, logic, liberty and arcs are open, each with its reason in
signoff/pending, because the characteriser and the block are not built yet,
and so are the rows detector_pulse_mismatch and completion_margin and the
goals of skcell7t_fa_tg. No Liberty figure exists for these cells yet, and
no cell has been simulated against a Verilog model.
