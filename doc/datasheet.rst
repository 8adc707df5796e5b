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
pin grid                          li1, x = 0.23 + 0.46 i, y = 0.85 or 1.19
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
come from ``make`` and ``signoff run signoff/skcell7t.toml`` at commit
6b125fc (figures area_um2, sites_* and area_ratio_*).

==================  =====  ==========  ===============  =========  ===========
cell                sites  area (um2)  kit cell         kit sites  area ratio
==================  =====  ==========  ===============  =========  ===========
skcell7t_inv_x1     3      3.2844      inv_1            3          0.875
skcell7t_xor2_tg    11     12.043      xor2_1           7          1.375
skcell7t_tap        2      2.1896      tapvpwrvgnd_1    1          (not compared)
skcell7t_fill_x1    1      1.0948      fill_1           1          (not compared)
skcell7t_fill_x2    2      2.1896      fill_2           2          (not compared)
==================  =====  ==========  ===============  =========  ===========

skcell7t_xor2_tg is wider than the kit's cell for two reasons. Every input
drives gates only, so B is buffered before the transmission gates and the
cell has 12 devices in 6 columns with 2 cut boundaries. Most columns also
have li1 straps across the channel on both sides, and each poly contact pad
keeps 0.34 um from them. The two columns on gate A sit side by side and share
one pad, which is why the placer ranks pads before row breaks.

2.2 Synthesis
-------------

Each cell is synthesised from its CDL in tests/cases on one core. The table
below gives the placement result and the best CPU time of three runs of
``skcellsynth.build.synthesise()``, from ``make bench`` at commit b8ddee4
(imports excluded; importing skcellsynth and gdsfactory takes a further
3.9 s). The nets with met1 come from the cells' reports of ``make`` on the
same sources.

==================  =======  ========  ===========  ==================  ==========
cell                devices  columns   row breaks   nets with met1      CPU (s)
==================  =======  ========  ===========  ==================  ==========
skcell7t_xor2_tg    12       6         3            AN, BB, BN, Z       1.17
skcell7t_inv_x1     2        1         0            none                0.09
skcell7t_tap        0        0         0            none                0.00
skcell7t_fill_x1    0        0         0            none                0.00
skcell7t_fill_x2    0        0         0            none                0.00
==================  =======  ========  ===========  ==================  ==========

The in-cell met1 of each net is written to the LEF as OBS, and every input
keeps its pin crossing clear of in-cell met1. When routing ends, the router
walks every net from its first terminal through its li1, mcon and met1 and
stops the build if a terminal is not reached or two nets touch. This is the
synthesiser's own check and does not replace LVS.

2.3 Ports
---------

The signal ports of the cells are listed below. Every cell also has VPWR,
VGND, VPB and VNB, except the tap, which has only the two rails.

==================  ======  =========  ===========
cell                port    direction  function
==================  ======  =========  ===========
skcell7t_inv_x1     A       input
skcell7t_inv_x1     Y       output     Y = !A
skcell7t_xor2_tg    A, B    input
skcell7t_xor2_tg    Y       output     Y = A ^ B
==================  ======  =========  ===========

3. Regression netlists
======================

The synthesiser is also run on netlists that are not library cells but carry
the shapes of an ordinary library. They are kept in tests/cases/regress/ and
signed off for drc, lvs and lef only, by ``signoff run
signoff/regress.toml --only drc,lvs,lef``. The table below gives each
netlist's width and CPU time from ``make bench`` at commit b8ddee4, and its
sign-off result from ``make regress`` and that sign-off run on the same
sources, which ended SIGNOFF PARTIAL with drc, lvs and lef open only for
dff_tg.

=============  =======================================  =====  =======  =============
netlist        shape                                    sites  CPU (s)  drc, lvs, lef
=============  =======================================  =====  =======  =============
nand2          two series nfets                         4      0.17     pass
nand3          three series nfets                       5      0.20     pass
nand4          four series nfets                        7      0.67     pass
nor2           two series pfets                         4      0.22     pass
nor3           three series pfets                       6      0.36     pass
nor4           four series pfets, each folded           15     20.00    pass
aoi21          series-parallel stacks                   6      0.38     pass
oai21          series-parallel stacks                   6      2.58     pass
aoi22          two series pairs in parallel             8      4.54     pass
a31oi          three-high stack beside one device       7      0.46     pass
o2bb2ai        inverted inputs into an OAI              10     7.06     pass
aoi222         three series pairs, pfets folded         25     40.92    pass
xor2_cmos      static XOR with input inverters          11     9.60     pass
xnor2_cmos     static XNOR with input inverters         10     5.37     pass
inv_par_n      two parallel nfets on VGND               3      0.06     pass
inv_par_mixed  parallel nfets of unequal width          4      0.09     pass
inv_m2         devices with m = 2                       3      0.04     pass
nor2_m3        devices with m = 3                       8      0.26     pass
nor2_m4        devices with m = 4                       10     0.83     pass
inv_fold_n     nfet folded into two fingers             3      0.07     pass
inv_p3         pfet folded into three fingers           5      0.13     pass
inv_p0p42      pfet of 0.42 um, the narrowest accepted  3      0.06     pass
nand2_fold     series nfets, each folded in two         6      0.19     pass
nand3_fold_n   more n fingers than p fingers per gate   9      5.79     pass
nand3_taper    stacks of tapered widths                 5      0.41     pass
buf_fold       two stages, the second folded            5      0.39     pass
buf_x4         output stage of four fingers             7      0.53     pass
latch_tg       transmission-gate latch                  11     1.07     pass
sr_nand        cross-coupled NAND2 pair                 7      0.50     pass
dff_tg         transmission-gate flip-flop              none   failed   not routed
maj_mirror     mirror majority gate                     9      6.21     pass
inv_clocked    clocked inverter                         7      0.59     pass
mux2i          two clocked inverters on one output      11     6.44     pass
=============  =======================================  =====  =======  =============

Every netlist that routes passes drc, lvs and lef. The flip-flop dff_tg does
not route, and aoi222 (40.9 s) and nor4 (20.0 s) miss the target of 10 s of
CPU on one core, both in repeated routing attempts on widened frames.
aoi222 comes out at 25 sites, against 16 for its first compaction and 13 for
its compaction without straps. Each of these stands in signoff/pending, and
so does
a 28-device mirror full adder (tests/cases/probe/fa_mirror.cdl) that the
placer cannot yet place in reasonable time. The netlists nand2, nand3,
nor2, nor3, aoi21, oai21, aoi22, inv_par_n, inv_m2, inv_fold_n, nand2_fold,
buf_fold, latch_tg, maj_mirror and inv_clocked were checked once in ngspice
at tt (DC truth tables, and a transient run for the latch and the clocked
inverter) outside the project's tests, and those runs are not kept. The
function of the others was not simulated.

4. Sign-off status
==================

``signoff run signoff/skcell7t.toml`` on the sources of commit b8ddee4 ended
SIGNOFF OPEN.
The items that were run and passed are listed below, with what each leaves
out as sign-off itself notes.

============  ===================================================  ==============================================
item          cells judged                                         not checked
============  ===================================================  ==============================================
drc           all five, with Magic's full rules and KLayout         antenna rules, density rules
abutment      every pair and flip of the five (55 junctions)       above and below only a sample of pairs
lvs           all five                                              the tap's ties to the wells, in its own cell
pex           all five                                              wire resistance (capacitance only)
lef           all five                                              none noted
original      skcell7t_inv_x1 and skcell7t_xor2_tg                 the tap and the fillers, which have no device
rebuilt       the five committed LEF views                         none noted
lock          the copy of the specification's limits               none noted
============  ===================================================  ==============================================

The items routed, logic, liberty, arcs, spec and goals are open, each with
its reason in signoff/pending, because the characteriser, the benches and the
block are not built yet. No delay, energy or Liberty figure exists for these
cells yet.
