# skcellsynth and the skcell7t library

skcellsynth is a Python layout synthesiser that turns a CDL transistor netlist into a DRC- and LVS-clean SKY130 row cell on a 7-track template (2.38 um high, 0.46 um site). skcell7t is the library built with it, for a self-timed ripple-carry pipeline.

Every cell is rebuilt from its CDL on every run, so the netlist and the synthesiser are the source of the layout and no drawn layout is kept. A cell passes through the stages below, each a module of src/skcellsynth/.

| stage | module | what it does |
|---|---|---|
| read | cdl.py | reads one .SUBCKT into devices and a networkx device graph, and refuses a netlist it cannot build with the file, the line and the reason |
| fold | fold.py | splits a device wider than its strip (0.51 um n, 0.805 um p) into equal fingers of at least 0.42 um |
| place | place.py | chooses the pairing of n and p fingers into columns of their gate net, the column order and every flip in one CP-SAT model, for the fewest diffusion breaks, then the fewest cut column boundaries, then the fewest poly contact pads, and lists up to 16 placements that tie on all three; for a cell built without `--core` it can also give spread placements, which trade up to two more breaks for the least track demand |
| compact | compact.py | places gates, diffusion contacts and poly contact pads on the 5 nm grid at their rule distances (the least solution of difference constraints) and rounds the width up to whole sites, dropping an li1 strap across the channel where it costs width, so that its net crosses in met1 |
| room | room.py | matches, at every x of a compacted frame's routing grid, the nets that must cross to the li1 and met1 nodes each may use, so that a frame short of nodes is widened or passed over before the router; the placer's model holds the same count |
| route | route.py | routes every net in li1 with met1 on the block's five met1 tracks, vias on every li1 row and poly contact pad, and one pin crossing per port kept clear of other nets' met1, by negotiated congestion; grows li1 and met1 pieces under their least area, refuses pieces under their least width, then walks each net's wires from its first terminal and stops the build if any net is left in pieces or touches another |
| draw | draw.py, lef.py | draws the cell with gdsfactory, refuses a licon that does not lie on diffusion, tap or poly, and writes GDS and LEF, with each port's in-cell met1 in its PIN |

The tied placements are routed in order of their track demand (the most nets with terminals on both sides of one gate or column boundary), then of their first compaction, each first in its unwidened frame, and the narrowest cell that routes is kept, within 36 router runs per cell (16 for a cell built without `--core`). Every compacted frame is counted before the router (src/skcellsynth/room.py): at each x of the router's grid the nets that must cross are matched to the nodes each may use, a net's own contacts and pads serving it once and the three channel rows serving at most two nets. A frame short of nodes at some x is never routed. A VPWR contact there loses its second licon where that frees a node, and otherwise the gaps beside the short places grow, up to the lower bound plus 4 sites. A placement still short at that width is passed over with its places named. A placement that does not route gets up to six frames: the straps dropped next to the place where the router ran out of room come back first, and then the gaps beside every place with a contested element grow, by twice as much each time. A widening that leaves the frame unchanged is not counted as one of them, and a frame as wide as the cell already routed is not routed. The cell's report (the JSON that `skcellsynth build` prints) gives its break count, cut boundaries and pads, the solver's status for each, the number of ties, how many were routed, the least break count of the ties, whether a spread placement was chosen, and the lower-bound width, which is the least compaction with no li1 strap in the channel over the same ties.

The router negotiates congestion: every net may take any element at a price that grows with the other nets near it and with the element's history, and after the first pass only the nets with a contested element are routed again. A frame is given up after 20 passes without a new least count of contested elements, or after 80 passes. Shortest paths come from SciPy's compiled Dijkstra search.

Every placement must fit the template's room. The placer's model holds the same matching at every column boundary and on both sides of every gate, counting only the contacts and pads that no widening moves off the place, wherever a term's least placement does not fit. When every tie fails, the first that was short at its cap or still contested on its widest frame is cut at that place (the two columns there and the nets that cross), and the placer solves again at the same break count, up to four cuts; a cell whose least-break placements are all cut fails rather than take more breaks. When the placer finds no fitting placement the build fails with the worst place of the placement of least excess and says whether none fits was proved or the work ran out. A library cell is built with `--core`, which fails the build unless CP-SAT proved the least break count among the placements that fit; the status of cut boundaries and pads is in the cell's report, and an unproved one stands in signoff/pending. A cell built without `--core` (the regression netlists, and any user's netlist) is placed with less work and no proof, and when its least-cost placements ask for six or more tracks at one place, or none of them routes at its lower bound, up to two spread placements are routed too. A spread placement keeps the least track demand with at most two breaks over the least count. Folded series stacks show why: the least-break placement of a three-input NAND with two fingers a device nests the two internal nodes, so six nets must pass its middle gate over the five met1 tracks, while a placement with two more breaks asks for two. When a search ends without a placement within its work limit, the Euler trail seed (the better of two: the other row flipped greedily, or for the fewest cuts) or the placement found before stands, unproved, if it fits the room; a 40-device scan flip-flop of the regression set fails at placement that way, and a 30-stage inverter chain keeps its seed (signoff/pending).

src/skcellsynth/place_exact.py is the exact reference for the break count alone, a best-first search over columns with a lower bound from the Euler trails of each strip, and tests/test_place_exact.py holds the placer's break count, with the room held, to it on every library and regression netlist but the scan flip-flop and the 30-stage inverter chain (section 4).

Every diffusion junction whose net leaves the two fingers that share it gets a contact, the supplies included, so a source shared by two fingers is tied to its rail. The template's heights and distances come from the rule table in src/skcellsynth/rules.py, each value with the name of its rule, and are given in doc/datasheet.rst (section 1).

## 1. Cells

The library so far contains the cells below. Each has the supply ports VPWR, VGND, VPB and VNB, except the tap, which has only the two rails.

| cell | function |
|---|---|
| skcell7t_xor2_tg | Y = A ^ B, transmission gates with a restored output |
| skcell7t_inv_x1 | Y = !A |
| skcell7t_inv_x4 | Y = !A, four fingers per device |
| skcell7t_buf_x2 | X = A, with a second stage of two fingers per device |
| skcell7t_latn | latch, Q_N = !D while GATE_N is low, held while GATE_N is high |
| skcell7t_c2 | Muller C-element with a weak feedback inverter |
| skcell7t_c2r | skcell7t_c2 with an active-high RESET that forces Y to 0 |
| skcell7t_schmitt_inv | Y = !A with hysteresis |
| skcell7t_tiehi | HI = 1, the output pfet's gate held low by a diode-connected nfet |
| skcell7t_tielo | LO = 0, the output nfet's gate held high by a diode-connected pfet |
| skcell7t_tap | well and substrate taps (VPB to VPWR, VNB to VGND) |
| skcell7t_fill_x1 | filler with wells, implants and rails only |
| skcell7t_fill_x2 | the same filler at twice the width |

The rest of the planned library is listed in signoff/pending. The widths of the cells beside those of the nearest sky130_fd_sc_hd cells are given in doc/datasheet.rst, with the run that produced them.

## 2. Building and testing

On a fresh machine the library is built and checked with two commands, run from the project root.

| command | what it does |
|---|---|
| `make` | sets up the Python environment in .venv and builds every listed cell into build/, then copies the LEF views into lef/ |
| `make test` | runs pytest (tests/test_place_exact.py in a second process beside the rest, one core each), then `signoff run signoff/skcell7t.toml` on the cells just built, then `make skew` for the benches at the skew corners, then `make adder`, then builds the regression netlists (section 4) and runs `signoff run signoff/regress.toml --only drc,lvs,lef` on them |

Note that `make test` does not refresh lef/, so sign-off compares the committed views with the rebuilt ones. After a change that alters a view, `make` must be run and the new view committed.

The commands below are used while working.

| command | what it does |
|---|---|
| `make bench` | prints, for every library cell and regression netlist, its width and lower bound in sites, its break count beside the exact reference's least, the placer's status and ties, and the CPU time of placement, of the exact reference and of the whole synthesis on one core, a library cell built with `--core` as `make` builds it (scripts/bench_synth.py); it fails when a synthesis takes 10 s or more, when placement or the exact reference takes 60 s or more, or when a break count is not the least |
| `make adder` | builds the full adder skcell7t_fa_tg with `--core` into build/adder/ and runs `signoff run signoff/adder.toml --only drc,lvs,lef` on it; its build takes several minutes of CPU, over the cells stage's budget, so it is not one of the cells that `make` builds, and this target never fails (its rows stand in signoff/pending) |
| `make study-route CELL=...` | the exact routing study, not run in CI: builds the cell with `--core` as `make` does, recording its frames, and for each placement tried answers routed, proved unroutable or unknown on its first frame and on the widest frame the router tried, with the short places that the room count finds there and the CP-SAT work used (src/skcellsynth/study.py; STUDY_WORK deterministic seconds a frame, STUDY_WORKERS workers) |
| `make regress` | builds every regression netlist into build/regress/ with `skcellsynth batch`, which forks one worker per core after a single import |
| `make skew` | runs `signoff run signoff/skcell7t_skew.toml --only spec -v`, which judges the specification rows at the sign-off corners and at the two skew corners (section 4), then prints every row's figure at every corner from sign-off's spec/values.csv |
| `.venv/bin/skcellsynth build tests/cases/CELL.cdl --out build/ [--cell NAME]` | builds one cell into build/gds/ and build/lef/ and prints its report |

The cell is the subcircuit named by `--cell`, or else the only subcircuit of the file that no other instantiates, and its name must be a plain identifier of at most 64 characters. A continuation line (`+`) is joined to its card before the card is split, as SPICE does, so `W=` at the end of one line and `+0.51` on the next are one parameter. A cell holds at most 64 devices and 128 fingers, after m is expanded, and subcircuits nest at most 8 levels deep. A supply is read in its role only: VPB and VNB are bodies and nothing else, VPWR and VGND are never bodies, and no channel joins VPWR to VGND.

The netlist must be a regular file of at most 8 MiB (8,388,608 bytes) and 100,000 lines; the kit's whole sky130_fd_sc_hd CDL under PDK_ROOT has 1,038,807 bytes in 20,908 lines (`wc -c` and `wc -l`). Only a line feed ends a line, as for netgen, with CR LF and a lone CR taken as line ends too. A comment line (first character `*`) may hold anything; any other line may hold only printable ASCII, spaces and tabs, so a form feed, a NUL, a terminal escape, a byte order mark or a Unicode line separator outside a comment is refused with its line and column.

A netlist that cannot be built, a failure of any later stage and a file system error each stop the synthesiser with one line that gives the file, the line where there is one (or the cell, after reading) and the reason. A name or card quoted from the file, and the file's own name, is shown with every character that is not printable ASCII escaped (`\x1b`, `\u2028`) and cut after 80 characters with its full length. GDS and LEF are written to a staging folder `.views-XXXXXXXX` inside --out, held by a lock file beside it, and moved into gds/ and lef/ only when both are complete. A failed build leaves no staging folder and removes the cell's earlier views from --out, so that none passes for its output; a staging folder that a killed build left (by SIGKILL, for example) is removed by the next build into the same --out, while a live build's folder is left alone. `skcellsynth batch` refuses two netlists of one cell name before it builds any. A successful build prints the elapsed and CPU time of each stage on standard error and its report as JSON on standard output.

SIGINT (Ctrl-C) and SIGTERM (which `timeout` sends) stop the command at once, in placement too, and it ends with one line and status 130 or 143, after removing its staging folder and the cell's views. In a batch, the workers stop and clean up the same way. Only a signal in the first moments of the interpreter's start, before the command has installed its handlers, still ends in Python's own traceback.

Besides --out, a run that gets past reading writes caches of the libraries it loads: gdsfactory's folder `gdsfactory-USER` under TMPDIR (or /tmp) and matplotlib's `.cache/matplotlib` and `.config/matplotlib` under HOME. Both libraries make them on import, and they stay after the run. A netlist refused at reading writes nothing at all, as gdsfactory is imported only after the netlist is read.

## 3. Required tools

The tools below must be on the machine. All named packages are served by their registries, so no substitute is used.

| tool | source | used for |
|---|---|---|
| Python 3.11 | system (the venv is made with python3.11 where it is on PATH, else python3) | the synthesiser and its tests |
| gdsfactory, ortools, networkx, scipy | PyPI, pinned in pyproject.toml | drawing, placement and compaction, netlist graphs, the router's shortest paths |
| pytest | PyPI, pinned in the test extra of pyproject.toml | the project's own tests |
| GNU make | system | the build |
| GNU patch | system | applies the deliberate test bug patches of tests/faults/ to copies in the tests |
| `signoff` | installed on the machine | sign-off, which runs Magic, Netgen, KLayout and ngspice with the sky130A PDK under $PDK_ROOT, and the benches at every corner |

## 4. Sign-off

`make test` ends with `signoff run signoff/skcell7t.toml`, which judges the rebuilt cells against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. The verdicts of a whole run are listed below.

| verdict | meaning | `make test` |
|---|---|---|
| SIGNOFF PASS | every check passed | passes |
| SIGNOFF OPEN | every failing item is listed in signoff/pending with its reason | passes |
| SIGNOFF FAIL | an item failed that is not in signoff/pending | fails |
| SIGNOFF ERROR | the configuration could not be read | fails |

signoff/pending also names every cell, bench, fault and study of the specification that is not built yet, and CI prints it. No release is made while it holds a row. A row that must cover both library configurations is named `skcell7t*`.

The benches of the library also run at two skew corners, sf_n40C_1v60 and fs_n40C_1v60 (sf and fs, 1.60 V, -40 C), because the ratioed fights of the Schmitt inverter and the C-elements are hardest cold at the low supply. signoff/skcell7t_skew.toml includes the library's configuration and adds those corners, and `make test` runs it with `--only spec`, so every specification row is judged at tt, ss, sf and fs. The planted faults run only in the library's own run, where the Schmitt fault is caught at ss, the corner of least hysteresis. The project runs no bench and judges no row itself.

A synthesiser is judged on netlists it was not shaped on, so tests/cases/regress/ holds netlists that are not library cells but carry the shapes every library has: NAND and NOR gates of two to four inputs, AOI and OAI gates, static XOR and XNOR, parallel devices of equal and unequal width, m = 2 to 4, folded devices and folded series stacks, tapered stacks, the narrowest pfet, a transmission-gate latch and flip-flop, a cross-coupled SR latch, a mirror majority gate, a clocked inverter, a two-input multiplexer of clocked inverters, stacks of same-gate minimum devices (a weak inverter), C-elements of two and three inputs with stacked keepers, a Schmitt buffer whose feedback devices reach the opposite rail, a latch whose feedback gate is driven from its output, two netlists from a random draw of ordinary netlists (a clocked latch and a multiplexer, both with folded devices), and the shapes of an ordinary library sized for a taller row, so that most devices fold in two: NAND3 and NOR3 with an inverted input, four- and five-input AND-OR and OR-AND gates, a static inverting multiplexer, a tristate inverter, a 22-device three-input XOR of transmission gates, a 40-device scan flip-flop with set, three more netlists of a random draw, and inverter chains of 12 and 30 stages (24 and 60 devices) that test the placer's size. Each shape that a new cell brings is added there. signoff/regress.toml signs them off for drc, lvs and lef only, and a netlist that fails stays in the set with its row in signoff/pending.

## 5. Repository layout

The project's folders are listed below.

| folder | contents |
|---|---|
| src/skcellsynth/ | the synthesiser and its view writers |
| tests/ | pytest tests of the project's own code |
| tests/cases/ | the library's CDL netlists, which are also the LVS schematics |
| tests/cases/bad/ | netlists that the synthesiser must refuse |
| tests/cases/regress/ | regression netlists, signed off for drc, lvs and lef by signoff/regress.toml |
| tests/cases/grid/ | netlists whose routing once drew off-grid vertices |
| tests/fixtures/ | files taken from elsewhere |
| tests/faults/ | deliberate test bug patches, applied to a copy by sign-off or by a test |
| benches/ | ngspice benches of the library, run by sign-off |
| signoff/ | sign-off configurations (library, skew corners, regression set), the copy of the locked limits and the pending list |
| lef/ | committed LEF views, regenerated by the build, and the site |
| flow/ | track file and OpenROAD scripts |
| doc/ | datasheet and design review table |
| scripts/ | benchmark scripts, not run by pytest |

## 6. Continuous integration

CI runs .ci/run on every landing. It installs the system tools and Python packages it uses, and fails when `signoff`, its EDA tools or the sky130A PDK are missing. It then calls `make test`, prints the time of each stage and ends by printing signoff/pending. The whole run must end within 60 minutes on two cores. A stage that does not fit is made faster, never skipped.
