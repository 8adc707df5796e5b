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
.ci/run at commit 8377ac8 (figures area_um2, sites_* and area_ratio_*), and
those of skcell7t_inv_x4, skcell7t_buf_x2, skcell7t_tiehi and skcell7t_tielo
from the same stage at commit 25347ec (figure area_um2). The kit's conb_1
holds both constants in one cell, so the ratio of each tie cell to it is
given for one constant each.

====================  =====  ==========  ===============  =========  ===========
cell                  sites  area (um2)  kit cell         kit sites  area ratio
====================  =====  ==========  ===============  =========  ===========
skcell7t_inv_x1       3      3.2844      inv_1            3          0.875
skcell7t_inv_x4       5      5.474       inv_4            5          0.875
skcell7t_buf_x2       4      4.3792      buf_2            4          0.875
skcell7t_xor2_tg      12     13.138      xor2_1           7          1.5
skcell7t_latn         11     12.043      dlxtn_1          12         0.802
skcell7t_c2           12     13.138      none             -          -
skcell7t_c2r          13     14.232      none             -          -
skcell7t_schmitt_inv  7      7.6636      none             -          -
skcell7t_tiehi        3      3.2844      conb_1           3          0.875
skcell7t_tielo        3      3.2844      conb_1           3          0.875
skcell7t_tap          2      2.1896      tapvpwrvgnd_1    1          (not compared)
skcell7t_fill_x1      1      1.0948      fill_1           1          (not compared)
skcell7t_fill_x2      2      2.1896      fill_2           2          (not compared)
====================  =====  ==========  ===============  =========  ===========

skcell7t_xor2_tg is wider than the kit's cell for three reasons. Every input
drives gates only, so B is buffered before the transmission gates and the
cell has 12 devices in 6 columns. The placer ranks the diffusion breaks
first, as use case 1 requires, and the least count of 2 breaks needs 6
poly contact pads, each of which closes both channel rows over 0.34 um on
either side. The compaction can reach 9 sites, its lower bound, by taking
the channel crossings into met1, but the frames narrower than 12 sites do
not route (section 2.2). skcell7t_latn is one site and skcell7t_c2r two
sites narrower than at commit 8439e60, and skcell7t_schmitt_inv one.

The devices of skcell7t_inv_x4 and skcell7t_buf_x2 are folded into fingers
of the strip's largest width, 0.51 um for an nfet and 0.805 um for a pfet,
as listed below. The counts are held by tests/test_cells.py, which counts
the poly gates drawn over each strip, and the widths in sites come from the
same sign-off run as the table above.

===============  ======  ====  ======  =======  =============
cell             device  kind  W (um)  fingers  finger W (um)
===============  ======  ====  ======  =======  =============
skcell7t_inv_x4  MN0     nfet  2.04    4        0.51
skcell7t_inv_x4  MP0     pfet  3.22    4        0.805
skcell7t_buf_x2  MN0     nfet  0.51    1        0.51
skcell7t_buf_x2  MP0     pfet  0.805   1        0.805
skcell7t_buf_x2  MN1     nfet  1.02    2        0.51
skcell7t_buf_x2  MP1     pfet  1.61    2        0.805
skcell7t_tiehi   MN0     nfet  0.42    1        0.42
skcell7t_tiehi   MP0     pfet  0.80    1        0.80
skcell7t_tielo   MN0     nfet  0.51    1        0.51
skcell7t_tielo   MP0     pfet  0.42    1        0.42
===============  ======  ====  ======  =======  =============

The first stage of skcell7t_buf_x2 is as wide as a finger of the second.
With the first stage at 0.51 and 0.805 um the three columns share their
diffusion at the contacted pitch, 0.95 + 2 x 0.43 = 1.81 um, or 4 sites.
With 0.42 and 0.63 um the step in width between the stages needs 0.475 um
between gate centres, and ``skcellsynth build`` on the working sources
before commit 25347ec gave 5 sites. In the tie
cells a diode-connected device holds the gate of the output device (the
nfet MN0 with its gate on its drain LO in skcell7t_tiehi, the pfet MP0 on
HI in skcell7t_tielo), so no gate is tied straight to a rail. Both share
one gate column, so each is 3 sites wide. scripts/bench_synth.py, run at
commit 25347ec on these four netlists (section 2.2 gives how),
synthesised skcell7t_inv_x4, skcell7t_buf_x2, skcell7t_tiehi and
skcell7t_tielo in 0.34, 0.26, 0.10 and 0.12 s of CPU, each at its lower
bound with no diffusion break.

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
routes them in order of their track demand (the most nets with terminals
on both sides of one gate or column boundary) and then of their first
compaction, and keeps the narrowest that routes, within 36 router runs for
the cell. The lower bound is the least compaction without li1 straps in
the channel over the same ties.

Every compacted frame is counted before it is routed
(src/skcellsynth/room.py). Every path of a net across an x of the router's
grid meets a node at that x, and a node holds one net, so at each x the
nets that must cross are matched to the nodes each may use: the five met1
tracks and the li1 rows N, R1, PAD, R2, P and P2. A node within spacing
of one net's contact, pad or licon serves that net only, and once however
many such nodes it has; a node near two nets' shapes serves none; R1, PAD
and R2 serve at most two nets together, since PAD's li1 comes within
spacing of both channel rows. The count is a necessary condition only. A
frame short of nodes is never routed: a VPWR contact there keeps one
licon where its row P leaves it a way to the rail at least 0.34 um from
the short place, and otherwise the gaps beside the short places grow, up
to the lower bound plus 4 sites, where the placement is passed over. The
placer's model holds the same matching at every column boundary and on
both sides of every gate, counting only the contacts and pads that no
widening moves off the place (a run's end contacts and the contact on a
gate's right 0.215 um from it, and a column's own pad), wherever the least
placement of a term does not fit. Where no fitting placement is found the
build fails with the worst place of the placement of least excess and says
whether none fits was proved. When no tie routes, the first tie that was
still short at its cap or contested on the widest frame tried is cut: the
placement model forbids its two columns at that place, with the nets that
cross there, at any position, and the placer solves again at the same
break count, up to 4 cuts.

The model's count was compared with the frame's on the Euler trail seed
and three random moves of it for every regression netlist and the adder
(4,930 places, a script outside the repository at commit 3cff5d8, output
not kept). The model called 31 places short whose unwidened frame is not,
where the compaction pushed a strap's contact right of a pad or a VPWR
contact had one licon and a way to the rail, and the frame was short at
149 places that the model passes, where the next column's pad or a contact
0.215 um before the gate closes a node that widening can free. On 186
placements the model's verdict and every place's excess were equal to
room.check_placement's. A library cell is built with ``--core``, which fails unless the
least break count among the fitting placements was proved; the status of
cut boundaries and pads is in the report, and an unproved one stands in
signoff/pending (a pytest case checks this for every library cell). A
regression netlist is built without it, so its placer
works less (4 ties, 16 router runs) and may route spread placements, which
keep the least track demand within two breaks over the least count.

The exact reference (src/skcellsynth/place_exact.py) finds the least break
count over every pairing, order and flip by a best-first search over
columns, and fails when it has not proved the count within 2,000,000
expanded states. It is held to plain enumeration on netlists of up to 6
columns by tests/test_place_exact.py, which also holds the placer's break
count to it on every library and regression netlist (use case 1).

The table below gives the placement of each library cell with logic, from
the cells' reports of the cells stage of .ci/run at commit 78a5d0e (a clean
clone, two cores, an empty HOME) and the least count of the exact reference
from scripts/bench_synth.py on the library netlists at commit 3ef8b1e,
whose synthesiser builds these cells alike, pinned to one core while other
work used the rest of the machine. Ties is the number of tied placements
listed, tried is how many of them the build sent to the router, and demand
is the track demand of the placement kept.

====================  =======  =======  ======  =====  ==========  ====  ====  =====  ======
cell                  devices  columns  breaks  least  boundaries  pads  ties  tried  demand
====================  =======  =======  ======  =====  ==========  ====  ====  =====  ======
skcell7t_xor2_tg      12       6        2       2      2           6     4     4      3
skcell7t_inv_x1       2        1        0       0      0           1     2     1      0
skcell7t_inv_x4       2        4        0       0      0           1     4     1      2
skcell7t_buf_x2       4        3        0       0      0           2     1     1      1
skcell7t_latn         12       6        2       2      2           6     4     4      3
skcell7t_c2           12       11       1       1      1           4     1     1      5
skcell7t_c2r          14       12       1       1      1           6     1     1      4
skcell7t_schmitt_inv  6        4        1       1      1           3     8     8      4
skcell7t_tiehi        2        1        0       0      0           1     2     1      0
skcell7t_tielo        2        1        0       0      0           1     2     1      0
====================  =======  =======  ======  =====  ==========  ====  ====  =====  ======

Every term of every cell was proved least (status OPTIMAL), and all ties
were listed. The widths are from the same cells stage and the CPU times
from the same bench, given below. The times are of
``skcellsynth.build.synthesise()`` with ``--core``, one run on one core,
imports excluded (importing skcellsynth and gdsfactory took a further
4.4 s in the bench).

====================  =====  ===========  ==============================  =========  =========  =======
cell                  sites  lower bound  nets with met1                  place (s)  exact (s)  CPU (s)
====================  =====  ===========  ==============================  =========  =========  =======
skcell7t_xor2_tg      12     9            A, AN, BB, BN, Z                1.06       0.01       3.78
skcell7t_inv_x1       3      3            none                            0.01       0.00       0.05
skcell7t_inv_x4       5      5            none                            0.08       0.00       0.19
skcell7t_buf_x2       4      4            X_N                             0.04       0.00       0.08
skcell7t_latn         11     10           G, GATE_N, Q_N, S, X            0.77       0.01       4.07
skcell7t_c2           12     12           P1, Y, Z                        2.20       0.03       2.53
skcell7t_c2r          13     13           B, P1, Y                        9.99       0.07       10.56
skcell7t_schmitt_inv  7      6            A, W, Y                         0.57       0.00       10.21
skcell7t_tiehi        3      3            none                            0.01       0.00       0.06
skcell7t_tielo        3      3            none                            0.01       0.00       0.05
skcell7t_tap          2      -            none                            -          -          0.00
skcell7t_fill_x1      1      -            none                            -          -          0.00
skcell7t_fill_x2      2      -            none                            -          -          0.00
====================  =====  ===========  ==============================  =========  =========  =======

skcell7t_c2r and skcell7t_schmitt_inv miss the synthesis target of 10 s of
CPU in this bench (10.56 and 10.21 s); an earlier run of the same bench on
the same sources gave 8.36 and 7.50 s, so times on this machine vary by up
to about 40 % from run to run. Every width is the one before the routing
repair. All four ties of
skcell7t_xor2_tg route, and the narrowest, 12 sites, is kept, and the
narrowest tie of skcell7t_schmitt_inv that routes is 7 sites against a
lower bound of 6. With the routing repair the router takes another tie of
skcell7t_inv_x4, skcell7t_buf_x2, skcell7t_latn, skcell7t_xor2_tg and
skcell7t_schmitt_inv, or routes the same one differently, at the same
width, so their committed LEF views were drawn again.

The full adder skcell7t_fa_tg (tests/cases/skcell7t_fa_tg.cdl, 28
devices, 15 columns) is built with ``--core`` by ``make adder``, outside the
library, because its build is over the cells stage's budget. The table
below gives its figures from ``make adder`` in .ci/run at commit 3cff5d8 on
a clean clone on two cores, where ``signoff run signoff/adder.toml --only
drc,lvs,lef`` passed every item, except where a row names another run.

=====================================  ==========================================
item                                   skcell7t_fa_tg
=====================================  ==========================================
breaks, placer (status)                6 (OPTIMAL among fitting placements)
breaks, exact reference                6 (tests/test_place_exact.py, use case 1)
cut boundaries, pads (status)          5, 14 (both FEASIBLE)
placements cut                         2, each still contested on the widest
                                       frame tried (58 and 42 sites in the
                                       study.build_frames run below)
width                                  41 sites (18.86 um), 44.887 um2
lower bound of the placement kept      20 sites (9.20 um)
sky130_fd_sc_hd__fa_1                  16 sites on a 2.72 um row, 18 sites of
                                       this template's area (20.0192 um2)
placement, CPU                         140 s (over the 60 s target)
compaction and routing, CPU            335 s, with the placements after each
                                       cut and 18 router runs
=====================================  ==========================================

The table below gives the room count on the frames of the three
placements that the build tried, in order, from a run of
study.build_frames at commit 3cff5d8 on one core (output not kept). The
worst place is the x of least room over crossing nets, and the first frame
is the unwidened one, except that a VPWR contact of the first placement
was kept to one licon there, which clears its one short place.

=========  ======  ===========  =============================================
placement  frame   short        worst place
=========  ======  ===========  =============================================
1          20      1            x = 2.415 um, 6 nets for 5 nodes
1          58      0            x = 12.88 um, 5 nets for 6 nodes
2          21      12           x = 4.025 um, 7 nets for 5 nodes
2          42      0            x = 7.36 um, 8 nets for 8 nodes
3 (kept)   20      0            x = 3.795 um, 5 nets for 5 nodes
3 (kept)   41      0            x = 8.51 um, 5 nets for 7 nodes
=========  ======  ===========  =============================================

The exact study (src/skcellsynth/study.py) was run on four of these
frames and on the frame of commit 141759f's placement, each solved by
CP-SAT with the deterministic work limit of 300 s. The runs were made at
commit 3cff5d8 on the frames that study.build_frames recorded (output not
kept). The study of the first placement's 58-site frame and of the
41-site frame that the router routed were stopped before an answer, after
about 30 and 17 minutes on four workers. The table below gives the
answers.

==================================  ===========  ============  =================  ========================
frame                               short        workers       answer             deterministic time (s)
==================================  ===========  ============  =================  ========================
placement 1, 20 sites               1            4             proved unroutable  10.9
placement 2, 21 sites               12           2             proved unroutable  46.4
placement 3 (kept), 20 sites        0            2             proved unroutable  5.3
commit 141759f's placement, 20      9            2             proved unroutable  5.0
==================================  ===========  ============  =================  ========================

No frame that the count calls short routed, in the study or in the build.
The count is a necessary condition only: the kept placement's unwidened
frame has no short x and still has no routing on the router's grid.

The placement that the placer chose at commit 141759f has 9 short places
in its unwidened frame of 20 sites, the worst at x = 3.795 um, where eight
nets (A, AN, CIN, CINB, KN, SN, X and XN) meet five nodes: the KN and CINB
n contacts close N, the VPWR p contact with its second licon closes P and
P2, and the X and CIN pads close the channel rows. At x = 3.910 um a plain
count of nodes gives 9 and the matching 7, for 8 nets. The placer's model
now refuses that placement, since on the right side of the gate of column
5 it counts 6 nodes for those 8 nets at any width (tests/test_room.py).

With the room counted on the router's grid, the placements of least
breaks that fit leave no place short of nodes once widened, and the adder
routes, at about twice its lower bound. The router is what keeps it wide:
the first two placements still had 440 and 836 contested elements on
their widest frames, where the count found room at every x.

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
skcell7t_inv_x4       A          input
skcell7t_inv_x4       Y          output     Y = !A
skcell7t_buf_x2       A          input
skcell7t_buf_x2       X          output     X = A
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
skcell7t_tiehi        HI         output     HI = 1
skcell7t_tielo        LO         output     LO = 0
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
takes the upper and lower thresholds where Y crosses VDD/2. The ramps stand
in for up and down DC sweeps. A .dc sweep is not used, because in sign-off's
simulator set-up every sweep point was solved again from gmin stepping and
landed on the other branch of the loop. The table below gives the thresholds
of these 2 us ramps. At sf_n40C_1v60 and fs_n40C_1v60 they are not DC
thresholds: at -40 C the ramps are too fast for Y to follow the DC transfer
curve, so Y turns late on each branch and the table overstates the DC
hysteresis there. The project runs no slower ramp at any corner. The
thresholds and hysteresis are from the skew run in the ``make test`` stage
of .ci/run at commit 8377ac8 (hysteresis from spec/values.csv, thresholds
from the bench's run.log at each corner). The last column is the
hysteresis with the feedback nfet at half width (one 0.42 um finger), from
the faults item of ``signoff run signoff/skcell7t.toml`` in the same stage,
which runs the faulty copy at tt and ss only.

================  ===============  ===============  ==============  =====================
corner            upper (V)        lower (V)        hysteresis (V)  at half width (V)
================  ===============  ===============  ==============  =====================
tt_025C_1v80      1.246            0.630            0.616           0.534
ss_100C_1v60      1.110            0.605            0.505           0.447
sf_n40C_1v60      1.111            0.428            0.683           not run
fs_n40C_1v60      1.170            0.545            0.625           not run
================  ===============  ===============  ==============  =====================

Every measured figure of this paragraph is from 2 us ramps. The hysteresis
is least at ss_100C_1v60, and there the window between the half-width device
and the design runs from 0.447 to 0.505 V. The datasheet hysteresis,
**0.477 V**, lies near its middle (set from the window of 0.448 to 0.506 V
at commit 3e7d570), and the row schmitt_hysteresis of signoff/skcell7t.toml
holds it at every corner of the skew run. The window is judged from both
sides by sign-off. The row fails when the design falls below 0.477 V at any
corner, and the faults item fails unless the half-width copy falls below
it, which it does at ss_100C_1v60 only. At sf and fs the half-width copy
gave 0.601 and 0.573 V (``make window`` in the ``make test`` stage of
.ci/run at commit c8ae0b5, a target since removed), so with these ramps it
would not be caught there. It was not run at DC there.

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
tt_025C_1v80      190 ps      140 ps      259 ps       159 ps       65 ps
ss_100C_1v60      296 ps      196 ps      383 ps       221 ps       97 ps
sf_n40C_1v60      229 ps      266 ps      389 ps       300 ps       60 ps
fs_n40C_1v60      242 ps      170 ps      326 ps       192 ps       82 ps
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
signoff/regress.toml --only drc,lvs,lef``. They are built without
``--core`` (section 2.2), so a netlist whose least-break placements ask for
more tracks than the row has may take a spread placement. The table below
gives each netlist's width and lower bound in sites, the break count of the
placement kept and the least break count of its ties, whether a spread
placement was kept, the CPU time of its synthesis and its sign-off. All of
it comes from the reports of ``make regress`` in the ``make test`` stage of
.ci/run at commit 3cff5d8 on a clean clone on two cores (two worker
processes; other work ran on the machine's other cores), and the sign-off
from the next stage of that run, which ended
SIGNOFF PARTIAL (only drc, lvs and lef are run) with every failing item
listed in signoff/pending. The lower bound is taken over the ties that the
build lists, 4 for a regression netlist against 16 before the routing
repair, so o2bb2ai's is 8 sites where it was 7.

==============  ===========================================  =====  =====  ======  =====  ======  =======  =============
netlist         shape                                        sites  bound  breaks  least  spread  CPU (s)  drc, lvs, lef
==============  ===========================================  =====  =====  ======  =====  ======  =======  =============
a31oi           three-high stack beside one device           5      5      0       0      no      0.38     pass
a32oi           AOI32, every device folded in two            13     11     2       0      yes     15.68    pass
a41oi           AOI41, every device folded in two            13     11     2       0      yes     17.45    pass
aoi21           series-parallel stacks                       4      4      0       0      no      0.20     pass
aoi22           two series pairs in parallel                 5      5      0       0      no      0.47     pass
aoi222          three series pairs, pfets folded             14     13     3       1      yes     21.92    pass
buf_fold        two stages, the second folded                5      5      0       0      no      0.20     pass
buf_x4          output stage of four fingers                 6      6      0       0      no      0.33     pass
c2_balanced     C-element with balanced stacks               12     12     1       1      no      4.12     pass
c2r_outer       reset C-element, A outer in both stacks      12     13     2       0      yes     14.29    pass
c3              three-input C-element, stacked keeper        12     11     3       1      yes     12.70    pass
conb            two diode-connected devices, HI and LO       4      4      0       0      no      0.17     pass
dff_tg          transmission-gate flip-flop                  21     18     7       6      yes     45.47    pass
einvp           tristate inverter, folded stack              9      8      1       1      no      4.47     pass
fa_mirror       mirror full adder, 28 devices                none   -      -       -      -       failed   no layout
fa_tg           transmission-gate full adder, 30 devices     60     21     7       6      yes     71.56    pass
inv_chain12     chain of 12 inverters, 24 devices            21     18     10      10     yes     32.31    pass
inv_chain30     chain of 30 inverters, 60 devices            46     45     28      28     no      50.41    pass
inv_clocked     clocked inverter                             6      6      1       1      no      0.43     pass
inv_fold4       four fingers per device below the strip      5      5      0       0      no      0.24     pass
inv_fold_n      nfet folded into two fingers                 3      3      0       0      no      0.13     pass
inv_m2          devices with m = 2                           3      3      0       0      no      0.12     pass
inv_p0p42       pfet of 0.42 um, the narrowest accepted      3      3      0       0      no      0.10     pass
inv_p3          pfet folded into three fingers               4      4      0       0      no      0.17     pass
inv_par_mixed   parallel nfets of unequal width              4      4      0       0      no      0.16     pass
inv_par_n       two parallel nfets on VGND                   3      3      0       0      no      0.12     pass
inv_weak        three same-gate devices in series per row    4      4      0       0      no      0.24     pass
latch_loop      latch whose feedback gate is fed by Q_N      11     11     3       3      yes     5.49     pass
latch_tg        transmission-gate latch                      11     10     2       2      no      5.13     pass
maj_mirror      mirror majority gate                         8      7      0       0      yes     4.02     pass
mux2i           two clocked inverters on one output          9      9      2       2      no      0.75     pass
mux2i_cmos      static inverting mux, AOI22 folded           12     11     2       1      yes     21.85    pass
nand2           two series nfets                             3      3      0       0      no      0.14     pass
nand2_fold      series nfets, each folded in two             5      5      0       0      no      0.28     pass
nand3           three series nfets                           4      4      0       0      no      0.26     pass
nand3_fold_n    more n fingers than p fingers per gate       8      7      2       0      yes     2.88     pass
nand3_taper     stacks of tapered widths                     5      5      0       0      no      0.26     pass
nand3b          NAND3 with an inverted input, folded         10     8      2       0      yes     2.68     pass
nand4           four series nfets                            5      5      0       0      no      0.39     pass
nor2            two series pfets                             3      3      0       0      no      0.14     pass
nor2_m3         devices with m = 3                           7      7      0       0      no      0.65     pass
nor2_m4         devices with m = 4                           9      9      0       0      no      1.32     pass
nor3            three series pfets                           4      4      0       0      no      0.18     pass
nor3b           NOR3 with an inverted input, folded          10     8      2       0      yes     2.62     pass
nor4            four series pfets, each folded               9      9      0       0      no      1.11     pass
o2111ai         OAI2111, every device folded in two          13     11     2       0      yes     21.53    pass
o211ai          OAI211, every device folded in two           10     9      2       0      yes     8.72     pass
o2bb2ai         inverted inputs into an OAI                  8      8      1       1      no      0.69     pass
oai21           series-parallel stacks                       4      4      0       0      no      0.26     pass
rnd_2_11        transmission-gate XOR2 (random draw)         14     12     2       2      yes     17.48    pass
rnd_2_2         OAI21 of unequal devices (random draw)       9      9      2       0      yes     2.72     pass
rnd_2_3         AND-OR with output inverter (random draw)    12     12     1       1      no      3.86     pass
rnd_latch_fold  clocked latch, folded devices (random draw)  15     14     2       2      no      32.79    pass
rnd_mux2_fold   multiplexer, a folded pfet (random draw)     11     11     3       3      no      5.38     pass
schmitt_buf     Schmitt stage and output inverter            7      7      2       1      yes     3.43     pass
sdfsbp          scan flip-flop with set, 40 devices          none   -      -       -      -       failed   no layout
sr_nand         cross-coupled NAND2 pair                     7      5      0       0      no      1.54     pass
tiehi_fold      diode-connected nfet, output pfet folded     3      3      0       0      no      0.12     pass
xnor2_cmos      static XNOR with input inverters             10     9      2       1      yes     4.24     pass
xor2_cmos       static XOR with input inverters              9      9      1       1      no      1.49     pass
xor3            three-input XOR of transmission gates        21     18     7       6      yes     27.57    pass
==============  ===========================================  =====  =====  ======  =====  ======  =======  =============

Two netlists have no layout, and each stands in signoff/pending with its
reason. fa_tg has one for the first time: the placer finds placements of
its least break count, 6, that fit the room as it is now counted, none of
them routes, and a spread placement of 7 breaks routes at 60 sites against
a lower bound of 21. No frame of fa_mirror routes (509 contested elements), though no
place of its frames is short of nodes, so its failure is the router's; it
routed at 31 sites before the routing repair (design review, DR-49).
sdfsbp's searches find no fitting placement within the work limit of a
cell that need not be core, so its build fails at placement with the
worst place of its placement of least excess. Every other netlist has the
width that make regress gave it at commit 8e72aaf (the 30-stage chain at
cd630b7), before the room was counted on the router's grid.

The netlists nand3b, nor3b, a41oi, a32oi, o2111ai, o211ai, mux2i_cmos,
einvp, xor3, rnd_2_2, rnd_2_3 and rnd_2_11 stand for a set of ordinary
netlists sized for a taller row, in which most devices fold in two, that a
review built at commit 18ac23d; the routing repair and the room count were
changed with these netlists in view, so they no longer stand for
netlists that the synthesiser was not shaped on. At commit 18ac23d (``skcellsynth`` on each netlist, seven processes on
8 cores, output not kept) nand3b, nor3b, a41oi, rnd_2_11 and xor3 had no
layout, sdfsbp found no placement, rnd_2_3 was written with li.6 broken,
and the others came out at 43 (a32oi), 31 (mux2i_cmos), 25 (o2111ai), 18
(o211ai), 17 (rnd_2_2), 12 (rnd_2_3) and 9 (einvp) sites. All twelve now
route and pass drc, lvs and lef, each within 1.5 times its lower bound plus
one site, and rnd_2_2 takes 9 sites. Of the netlists that routed before,
dff_tg has a layout (21 sites, as before the room was held), c2r_outer,
c3, latch_loop, maj_mirror, nor4, rnd_mux2_fold, schmitt_buf and xnor2_cmos are narrower, and aoi222,
nand3_fold_n, o2bb2ai and rnd_latch_fold are one site wider, as listed in
signoff/pending.

c3 is sized for tt only, and at sf, 1.60 V and -40 C its keeper holds Z at
0.26 V in a schematic deck run with ``ngspice -b``. A variant with four
keeper nfets, which flips there, did not route in ``skcellsynth build``
before the routing model of section 2.2. Both runs were made on the working
sources before commit c8ae0b5 and are not kept.

In ``make bench`` at commit 8d1e9cf, one synthesis on one core, a41oi,
aoi222, c2r_outer, dff_tg, mux2i_cmos, o2111ai, rnd_2_11, rnd_latch_fold
and xor3 missed the synthesis target of 10 s of CPU, and sdfsbp's placement
took 158 s and its exact reference 387 s. The misses are listed in
signoff/pending.

The netlists nand2, nand3,
nor2, nor3, aoi21, oai21, aoi22, inv_par_n, inv_m2, inv_fold_n, nand2_fold,
buf_fold, latch_tg, maj_mirror and inv_clocked were checked once in ngspice
at tt (DC truth tables, and a transient run for the latch and the clocked
inverter) outside the project's tests, and those runs are not kept. The
function of the others was not simulated.

4. Sign-off status
==================

``signoff run signoff/skcell7t.toml`` in the ``make test`` stage of .ci/run
at commit 78a5d0e (a clean clone on two cores) ended SIGNOFF OPEN.
The items that were run and passed are listed below, with what each leaves
out as sign-off itself notes.

============  ===================================================  ==============================================
item          judged                                               not checked
============  ===================================================  ==============================================
drc           all 13 cells, with Magic's full rules and KLayout    antenna rules, density rules
abutment      351 side-by-side junctions of the 13 in 23 rows      above and below only a sample of pairs
lvs           all 13                                               the tap's ties to the wells, in its own cell
pex           all 13                                               wire resistance (capacitance only)
lef           all 13                                               none noted
original      the ten cells with devices                           the tap and the fillers, which have no device
spec          six rows at tt and ss (section 2.5)                  sf and fs, which the skew run judges
faults        D and GATE_N swapped on skcell7t_latn (caught by     none noted
              lvs), the Schmitt feedback nfet at half width
              (caught by the row schmitt_hysteresis at ss),
              folding skipped on skcell7t_inv_x4 (caught by
              drc, KLayout licon.4_a where the 2.04 um n
              diffusion runs under the poly contact)
rebuilt       the 13 committed LEF views                           none noted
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
