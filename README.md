# meter-taps

meter-taps is a 3.3 V standard-cell library for IHP SG13G2, built only from the kit's thick-oxide devices (sg13_hv_nmos and sg13_hv_pmos), and a shuttle die with latch-up test arrays, ring oscillators and pads for a reliability group. Every cell is a KLayout PCell in Python. The library is characterised by our own ngspice runs on the extracted netlists and signed off with the `signoff` command.

The library holds thirteen cells. Everything else in the plan is listed, a row each, in signoff/pending. In KLayout a cell is one of five PCells of pcells/library.py with fixed parameters, so the PCell's name is not the cell's. The GDS, LEF, Liberty and Verilog views use the cell's name.

| cell | function | size (um) | PCell | parameters |
|---|---|---|---|---|
| mt_inv_1 | Y = !A | 1.92 by 4.62 | mt_inv | fingers = 1 |
| mt_inv_2 | Y = !A | 2.88 by 4.62 | mt_inv | fingers = 2 |
| mt_inv_4 | Y = !A | 4.80 by 4.62 | mt_inv | fingers = 4 |
| mt_inv_8 | Y = !A | 9.12 by 4.62 | mt_inv | fingers = 8 |
| mt_buf_2 | X = A | 3.84 by 4.62 | mt_buf | fingers = 2 |
| mt_buf_4 | X = A | 5.76 by 4.62 | mt_buf | fingers = 4 |
| mt_buf_8 | X = A | 11.04 by 4.62 | mt_buf | fingers = 8, input_fingers = 2 |
| mt_clkbuf_4 | X = A, equal rise and fall | 5.76 by 4.62 | mt_buf | fingers = 4, n_width = 0.77 |
| mt_clkbuf_8 | X = A, equal rise and fall | 11.04 by 4.62 | mt_buf | fingers = 8, input_fingers = 2, n_width = 0.77 |
| mt_tiehi | HI = 1 | 1.92 by 4.62 | mt_tie | level = 1 |
| mt_tielo | LO = 0 | 1.92 by 4.62 | mt_tie | level = 0 |
| mt_tap | one ptap1 under VSS, one ntap1 under VDD | 0.96 by 4.62 | mt_tap | none |
| mt_fill_1 | rails and wells, one site | 0.48 by 4.62 | mt_fill | sites = 1 |

fingers is the number of output fingers and input_fingers that of the buffer's input stage. The clock buffers are the buffers with the NMOS of every finger narrowed to 0.77 um, which balances rise and fall. A parameter left out takes the PCell's default. A script outside the project's root must put the clone's pcells folder on its import path before it imports the library. This one stands beside a clone named meter-taps and writes mt_inv_4 into mt_inv_4.gds in the folder that it is run from:

```python
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent / "meter-taps" / "pcells"))
import library

layout = db.Layout()
layout.dbu = 0.001
inverter = library.create_cell(layout, "mt_inv", {"fingers": 4})
inverter.name = "mt_inv_4"
layout.write("mt_inv_4.gds")
```

Without the renaming, the cell would be written as mt_inv. Section KLayout, under Using the library, gives the values that each PCell takes and how to place the cells in KLayout's editor.

The library has no two-input gate and no flip-flop yet. Until the two-input gates mt_nand2_1 and mt_nand2_4 come in with the ring oscillators, Yosys's ABC maps only inverters, buffers and ties, and on any other combinational logic it stops with "ABC failed with status 6". A register is left as Yosys's own flip-flop cell, which no library cell implements (section Yosys).

Each cell has a one-page datasheet with its pins, area, FO4 delay, switching energy, leakage, load limits and a picture of its layout. The [Cell datasheets](doc/cells/index.md) index links them and gives every cell's area and FO4 delay beside those of the kit's nearest cell. How the sheets are made, and how their FO4 figures compare with a simulated chain, is in [Datasheets](doc/datasheets.md).

The row template (site, tracks, rails, wells and implants) is in doc/template.md.

The die's four latch-up arrays, at tap pitches Xp of 9.6, 19.2, 38.4 and 76.8 um, are built from these cells and an injection cell, mt_inj. They are described in [Latch-up arrays](doc/arrays.md).

## Setting up

The machine needs the IHP SG13G2 kit in $PDK_ROOT, ngspice, KLayout with its Python module, Magic, Netgen, OpenSTA, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts, and the `signoff` command. `signoff` is a tool that the project needs: it judges the library and builds nothing. Only a run whose last line is SIGNOFF PASS is signed off.

$FLOW_HOME points at the `flow` folder of OpenROAD-flow-scripts, because the routed block's platform is copied from its platforms/ihp-sg13g2. Our LEF in lef/ holds only the site and the cells, so tools read the kit's technology LEF, $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef, before it.

The rest is installed the way .ci/run installs it, with make and rsync from Debian's packages and the Python packages of requirements.txt (matplotlib draws the datasheets' plots). On a fresh machine apt-get has no package lists yet, so they are fetched before the first install:

    apt-get update                                # as root
    apt-get install make rsync                    # as root
    python3 -m pip install -r requirements.txt

The PCells, the checks and most tests also import KLayout's Python module, klayout. requirements.txt does not install it, because it comes with the tools (it is the standalone klayout package of PyPI). This command prints nothing when python3 finds the module, and a ModuleNotFoundError when it does not:

    python3 -c "import klayout.db"

signoff compares our locked limits, signoff/mt.limits.toml and signoff/structures.limits.toml, with their copies in the project's shared folder, which must stand beside the clone as ../shared. A clone made beside the shared folder finds it there, and a clone elsewhere needs a link named ../shared to it. Without the folder the lock check has nothing to compare, and `signoff run` prints this line and carries on, so the run can still end SIGNOFF PASS:

```text
N/A   lock         there is no ../shared/lock, so nothing was compared
```

`signoff lock` compares the lock alone, and prints `LOCK N/A: there is no ../shared, so nothing was compared` in that case.

The Makefile's main targets are:

    make          # builds the library: GDS, LEF, extracted netlists, Liberty, Verilog and CDL, in build/
    make test     # signs off the central cells with their own block, then builds and signs off the whole library
    make datasheets            # writes the cells' datasheets in doc/cells from the committed views
    make pin-access            # counts the on-grid Via1 access points of every signal pin in lef/
    make pin-access-openroad   # compares them with OpenROAD's in the routed block (BLOCK_ODB=.../6_final.odb)
    make tap-qa                # measures every diffusion of the routed block against the distance its tap pitch allows
    make tap-qa-case CASE=at_limit   # draws one case of tests/cases/tap_qa and measures it the same way
    make arrays                # draws the latch-up arrays and writes their schematics, in build/structures
    make array-qa              # measures every diffusion of each array against 20 um from its nearest tie or terminal

`make` rebuilds only what has changed. On a built tree with nothing changed it does nothing (0.34 s on a clone of 2c12002 after `bash .ci/run`), and after a change it simulates only the cells whose extracted netlist has changed, because every cell's results are stored with a hash of that netlist and of the characteriser ([Characterisation](doc/characterisation.md)). CI runs `make test` on a clean clone, so there it builds everything.

`make` and `make test` run up to JOBS jobs at once, as the characteriser's ngspice runs and as pytest's workers. JOBS is a variable of the Makefile, its default is the number of cores that `nproc` gives, and it is set on the command line:

    make test JOBS=4

The routed block's flow runs one thread whatever JOBS is (BLOCK_CORES, section Routed block). Each signoff run ends with a verdict line, SIGNOFF PASS, OPEN, PARTIAL, FAIL or ERROR, whose meanings are in the table of section Signoff and open items.

`make views` copies freshly built LEF, Liberty, Verilog and CDL over the committed ones in lef/, lib/, verilog/ and cdl/, and `make array-views` copies the arrays' schematics into structures/. signoff judges the committed views and holds them equal to the built ones, so a change to a cell is committed together with its regenerated views.

## Using the library

The committed views in lib/, lef/, verilog/ and cdl/ are all that other tools need, so nothing has to be built first. The examples below are run from the project's root. They write their scripts and results into build/, which git ignores and which a fresh clone makes with

    mkdir -p build

tests/test_readme.py runs each example as it is written here, in a clean copy of the project, and fails if `git status --porcelain` then shows a file.

Each view of the whole library is one file, as in the kit: lef/meter_taps.lef (the site mt_site, then every cell), verilog/meter_taps.v and cdl/meter_taps.cdl with the `*.PININFO` line of every cell. signoff's checks read the files of single cells beside them in lef/ and verilog/, and hold the library files equal to the ones just built. The Verilog models have VDD and VSS as inout ports, after the signal ports, when USE_POWER_PINS is defined (`iverilog -DUSE_POWER_PINS`), so a netlist that connects the supplies reads as well as one that does not.

### Timing in OpenSTA

lib/ holds one Liberty file per corner: mt_typ_3p30V_25C.lib, mt_slow_3p00V_125C.lib and mt_fast_3p60V_m40C.lib. They describe the same cells, so when they are read one after the other with a plain `read_liberty`, OpenSTA gives no warning and times every path with the file read last. To see every corner, declare them and read each file into its own corner:

```tcl
define_corners typ slow fast
read_liberty -corner typ lib/mt_typ_3p30V_25C.lib
read_liberty -corner slow lib/mt_slow_3p00V_125C.lib
read_liberty -corner fast lib/mt_fast_3p60V_m40C.lib
read_verilog tests/cases/readme/chain.v
link_design chain

create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [get_ports a]
set_output_delay 0 -clock virtual [get_ports y]
set_load 0.01 [get_ports y]

report_checks -corner typ -path_delay max
report_checks -corner slow -path_delay max
report_checks -corner fast -path_delay max
```

The netlist tests/cases/readme/chain.v is an mt_inv_1 driving an mt_buf_4. Saved as build/corners.tcl, the script is run with `sta -no_init -exit build/corners.tcl`. The clock is virtual (it has no port). It is there because `report_checks` leaves out paths that no clock constrains. Each report names its corner in its `Corner:` line. The slow corner gives the longest data arrival time and the fast corner the shortest.

`report_power` takes `-corner` as well, but with three corners defined only the corner that the first `report_power` of a run names gets figures, and a report for any other corner prints zeros (OpenSTA 3.1.0). Appended to build/corners.tcl, these lines print the typical corner's power and then two tables of zeros:

```tcl
report_power -corner typ
report_power -corner slow
report_power -corner fast
```

Each corner's power therefore takes a run of its own, with only that corner's Liberty file read. This script gives the slow corner's power, and the same script with each of the other two files gives theirs:

```tcl
read_liberty lib/mt_slow_3p00V_125C.lib
read_verilog tests/cases/readme/chain.v
link_design chain

create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [get_ports a]
set_output_delay 0 -clock virtual [get_ports y]
set_load 0.01 [get_ports y]

report_power
```

No activity is set, so OpenSTA toggles every input 0.1 times per clock period. The switching power of each net that a cell drives is then 0.5 C V² times 0.1 per 10 ns.

### Yosys

Yosys can read the library as black boxes with `read_liberty -lib`. A structural netlist of our cells can then be read and checked, and `stat -liberty` gives its area as the sum of the cells' Liberty areas:

```sh
yosys -p "read_liberty -lib lib/mt_typ_3p30V_25C.lib; read_verilog tests/cases/readme/chain.v; hierarchy -top chain; stat -liberty lib/mt_typ_3p30V_25C.lib"
```

ABC maps RTL onto the library only where an inverter, a buffer or a constant will do. tests/cases/readme/invert.v needs nothing but an inverter, and this run maps it onto one mt_inv_1:

```sh
yosys -p "read_verilog tests/cases/readme/invert.v; synth -top invert; abc -liberty lib/mt_typ_3p30V_25C.lib"
```

Its output contains these two lines:

```text
ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate.
ABC RESULTS:          mt_inv_1 cells:        1
```

ABC places no tie cells or buffers, so a constant output is left tied to a constant and an output that copies an input is left as a plain connection. `hilomap` puts an mt_tiehi or mt_tielo behind each constant, and `insbuf` puts an mt_buf_2 in each connection that is left. tests/cases/readme/ties.v has a constant of each level, a copy of its input and an inversion:

```sh
yosys -p "read_verilog tests/cases/readme/ties.v; synth -top ties; abc -liberty lib/mt_typ_3p30V_25C.lib; hilomap -hicell mt_tiehi HI -locell mt_tielo LO; opt_clean; insbuf -buf mt_buf_2 A X; stat; write_verilog -noattr build/ties_mapped.v"
```

The last statistics that it prints count one cell of each kind:

```text
        4 cells
        1   mt_buf_2
        1   mt_inv_1
        1   mt_tiehi
        1   mt_tielo
```

build/ties_mapped.v holds these four instances and no `assign`. The `opt_clean` must come after hilomap. The abc and hilomap passes leave plain wires between their cells and the ports, and insbuf would put an mt_buf_2 in each of them, five in all here without opt_clean and three with opt_clean before hilomap.

ABC groups the cells of a Liberty file into classes by function. Ours has four (the inverters, the buffers and clock buffers, mt_tiehi and mt_tielo), and mt_tap and mt_fill_1 are marked dont_use and do not count. The warning says that no class is a two-input gate, and without one ABC cannot build any other logic. The AND of tests/cases/readme/both.v stops ABC on an internal assertion:

```sh
yosys -p "read_verilog tests/cases/readme/both.v; synth -top both; abc -liberty lib/mt_typ_3p30V_25C.lib"
```

```text
ERROR: ABC failed with status 6
```

The plan's two-input gates are mt_nand2_1 and mt_nand2_4, which come with the ring oscillators as their enable stage (plan:cell:mt_nand2_1 and plan:cell:mt_nand2_4 in signoff/pending). Whether ABC maps RTL onto the library once they are in has not been tried.

The library has no flip-flop either. ABC maps combinational logic only, so a register passes it and stays Yosys's internal cell, as the one of tests/cases/readme/register.v does:

```sh
yosys -p "read_verilog tests/cases/readme/register.v; synth -top register; abc -liberty lib/mt_typ_3p30V_25C.lib; stat"
```

```text
        1 cells
        1   $_DFF_P_
```

### Gate-level simulation in Icarus

The models in verilog/ give each cell's function as a continuous assignment and each timing arc as a specify path with a fixed rise and fall delay. views/make_verilog.py takes these from the typical Liberty, as the arc's cell_rise and cell_fall at 0.1 ns input slew and at the table's load nearest four times the cell's own input capacitance. mt_inv_1, for example, has `(A => Y) = (0.1880, 0.1599)` in ns. Icarus uses the specify paths only when it is given `-gspecify`, and `-y verilog` lets it find each cell's model by its name. tests/cases/readme/chain_tb.v gives the chain a rising and then a falling input and prints every change:

```sh
iverilog -gspecify -y verilog -o build/chain_tb.vvp tests/cases/readme/chain_tb.v tests/cases/readme/chain.v
vvp -n build/chain_tb.vvp
```

```text
0.000 ns a = 0 y = x
0.417 ns a = 0 y = 1
10.000 ns a = 1 y = 1
10.406 ns a = 1 y = 0
20.000 ns a = 0 y = 0
20.417 ns a = 0 y = 1
```

When a rises, the inverter's output falls and then the buffer's, so y follows after the two fall delays, 0.160 + 0.246 = 0.406 ns. A falling a takes the two rise delays, 0.188 + 0.229 = 0.417 ns. Icarus rounds each delay to the models' precision of 1 ps before it adds them. Without `-gspecify`, y changes at the same time as a.

The fixed delays do not depend on what a cell drives in the design. For delays at the design's own loads and slews, OpenSTA writes an SDF file that the testbench reads with `$sdf_annotate`. This script, saved as build/sdf.tcl and run with `sta -no_init -exit build/sdf.tcl`, reports the path from each edge of a and writes build/chain.sdf:

```tcl
read_liberty lib/mt_typ_3p30V_25C.lib
read_verilog tests/cases/readme/chain.v
link_design chain

create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [get_ports a]
set_output_delay 0 -clock virtual [get_ports y]
set_load 0.01 [get_ports y]

report_checks -rise_from [get_ports a] -digits 4
report_checks -fall_from [get_ports a] -digits 4
write_sdf build/chain.sdf
```

tests/cases/readme/chain_sdf_tb.v is chain_tb.v with `$sdf_annotate("build/chain.sdf", dut)` added:

```sh
iverilog -Tmax -gspecify -ginterconnect -y verilog -o build/chain_sdf.vvp tests/cases/readme/chain_sdf_tb.v tests/cases/readme/chain.v
vvp -n build/chain_sdf.vvp
```

y now follows a rising a by 0.270 ns and a falling a by 0.266 ns. These are OpenSTA's data arrival times of the two paths (0.2697 and 0.2664 ns), each cell's delay rounded to the three decimals that write_sdf keeps. `-Tmax` is needed because OpenSTA writes every delay as a min::max pair with the typical field empty (unless write_sdf is given `-include_typ`). Icarus reads the typical field by default, and where that field is empty it keeps the delay from verilog/ without a warning. Without `-Tmax` the run therefore shows the fixed delays above, and the only sign of trouble is a "Chosen value not defined" error on the SDF's VOLTAGE and TEMPERATURE lines. `-ginterconnect` lets Icarus take the SDF's INTERCONNECT delays, which are zero here because no parasitics were read, and without it each of them is reported as an error.

### Placement, taps and routing in OpenROAD

OpenROAD reads the kit's technology LEF, then lef/meter_taps.lef, then the typical Liberty and a structural netlist of our cells. This script places tests/cases/readme/row.v, a chain of seven logic cells with an mt_tiehi beside it, in four rows of 80 sites, taps the rows as the routed block's are tapped, routes the signals on Metal1 to Metal5 and writes build/row.def:

```tcl
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/meter_taps.lef
read_liberty lib/mt_typ_3p30V_25C.lib
read_verilog tests/cases/readme/row.v
link_design row

initialize_floorplan -site mt_site -die_area {0 0 48.00 27.72} -core_area {4.80 4.62 43.20 23.10}
make_tracks
tapcell -distance 19.2 -tapcell_master mt_tap -endcap_master mt_tap
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement
detailed_placement
check_placement

set_routing_layers -signal Metal1-Metal5
global_route
detailed_route -output_drc build/row_drc.rpt
write_def build/row.def
```

Saved as build/route.tcl, it is run with `openroad -exit -no_init -threads 1 build/route.tcl`. The core starts ten sites and one row from the die's corner, so the floorplan has nothing to snap. The run places all eight cells, and tapcell prints these two lines:

```text
[INFO TAP-0004] Inserted 8 endcaps.
[INFO TAP-0005] Inserted 3 tapcells.
```

build/row.def therefore holds 11 mt_tap, one at each end of every row and one 19.2 um from the core's left edge in the first, third and fourth rows. As in the routed block, tapcell taps the first and last rows every 19.2 um and the others every 38.4 um, shifting alternate rows by 19.2 um, so the second row needs no tap besides its end taps. The detailed router ends with no violation. Its only warnings are DRT-0349 (LEF58_ENCLOSURE with no CUTCLASS is not supported) for cut layers of the kit's technology LEF, and they are expected. The supply rails are left unconnected here. In the routed block, pdn.tcl joins them (section Routed block).

`-endcap_master` must be given. Without it tapcell puts no tap at the row ends and prints no warning. For this script it then inserts only the three taps inside the rows, and the second row gets none.

The cells must not be read from the files of single cells in name order. mt_site.lef then comes after ten cells that name the site, OpenROAD warns for each of them (ODB-0186, macro references unknown site mt_site) and for each instance (IFP-0052, no site found), and detailed placement fails (DPL-0036). Where the single files are wanted, mt_site.lef is read first.

### KLayout

Every cell is a PCell. To place the cells by hand in KLayout's editor, load the PCell library with

    klayout -e -rm pcells/library.py

It registers a library named meter_taps with five PCells: mt_inv (parameters fingers, n_width and p_width), mt_buf (fingers, input_fingers and n_width), mt_tie (level), mt_tap and mt_fill (sites). The library's cells are the parameter values of the cell table at the top, which cells/cells.toml gives for each cell and `make gds` draws with. Any other values draw cells that are not in the library. They have no LEF, Liberty or Verilog view and are not signed off. pcells/library.py also registers a second library, meter_taps_structures, with the latch-up array mt_lu (parameters pitch in sites, h, rows and periods) and its injection cell mt_inj.

mt_inv draws one finger or any even number of fingers from two up, and its n_width and p_width narrow the single finger only, since several fingers always take the template's full widths. mt_buf takes an even number of output fingers and one or two input fingers. Every PCell refuses values that it cannot draw with a ValueError that names the parameter, and the editor shows that message on the PCell's parameter page and keeps placing the last values it accepted. A script does not see the error through KLayout's `layout.create_cell`, which catches it and returns an empty cell, so scripts import pcells/library.py, with pcells on their import path as in the example at the top, and draw with `library.create_cell(layout, "mt_inv", {"fingers": 4})`. It takes the same parameters and raises the ValueError, also for a drawing that fails (an mt_lu pitch too short for its cells) and for a parameter name that the PCell does not declare. Note that a GDS streamed from the editor names each cell after its PCell (mt_inv, mt_inv$1, mt_buf and so on), not after the library cell, so the names must be mapped with the cell table before that GDS is used with our LEF or Liberty. `make gds` draws the library cells under their own names.

### Signoff and open items

`make test` runs signoff three times, on the central cells (signoff/central.toml), on the library (signoff/mt.toml) and on the test structures (signoff/structures.toml). The last line that each run prints is its verdict:

| verdict | meaning | exit code |
|---|---|---|
| SIGNOFF PASS | every check passed, or had nothing to judge and says why (N/A) | 0 |
| SIGNOFF OPEN | every check that failed has a row in signoff/pending | 0 |
| SIGNOFF PARTIAL | `--only` or `--early` left checks out | 0 |
| SIGNOFF FAIL | a check failed that has no row, or the run judged nothing | 1 |
| SIGNOFF ERROR | the configuration cannot be read | 2 |

Only SIGNOFF PASS means signed off. make stops on a non-zero exit code, so `make test` fails on FAIL and ERROR. The central run goes through tools/gate.py, which passes SIGNOFF PASS only, and the library's and the structures' runs pass on OPEN as well (see Testing order). `make test` never gives `--only` or `--early`, so PARTIAL comes only from a run by hand such as `signoff run signoff/mt.toml --only lef`, when the checks that it selects pass. The output of `make test` ends with the three runs' verdicts after the stage table, as tools/verdicts.py reads them from each run's build/signoff/NAME/report.json. No release is cut while signoff/pending holds a row. To see what is still open:

    make pending

This prints signoff/pending, one row per item, each a key and its reason. Keys that begin with mt: or structures: are signoff's own checks that fail and are accepted for now. signoff still runs and prints them. Keys that begin with plan: are parts of the plan that are not built yet, such as cells, rings and die, planted faults and the answers to the design review. tests/test_pending.py checks that no listed cell, corner or fault has been built while its row stays.

## Routed block

The routed block, mt_block, shows that the row cells place and route in a real block. block/make_block.py writes its structural Verilog from the cell list, cells/cells.toml. Each logic cell gets two chains of 10 stages and a fan-out of one stage to eight, and one more chain passes through every logic cell in turn. The first chain of each logic cell starts at a tie cell, mt_tiehi and mt_tielo in turn, and every other input is driven by a block port or by another cell. Every chain end and fan-out leaf is a block port. Taps and fill are added by the flow. Before the new cells came in, each logic cell had four chains of 16 stages, and they were shortened to keep the block under 400 instances.

ORFS places and routes the block on a copy of the kit's ihp-sg13g2 platform that is assembled in build/block/platform at build time. The copy holds none of the kit's cells. It takes the kit's technology LEF, our site and cell LEF from lef/, the typical Liberty from lib/ and the layouts just built in build/gds. Our own files in block/platform replace the platform's:

| file | sets |
|---|---|
| config.mk | site mt_site, fill mt_fill_1, routing on Metal1 to Metal5, no tie or buffer cell added by the flow |
| make_tracks.tcl | Metal1 tracks every 0.42 um in y, Metal2 to Metal5 every 0.48 um in x |
| tapcell.tcl | mt_tap at both ends of every row and every 38.4 um along it (`tapcell -distance 19.2`, staggered by row), every 19.2 um along the first and last row |
| pdn.tcl | Metal1 followpins 0.30 um wide on the cells' rails, joined by TopMetal1 straps that are the VDD and VSS pins |

The core origin lies on the track grid (9.60 um in x, 9.24 um in y), so every site edge is on a Metal2 track. The netlist is placed as it is written. Ports are not buffered and the resizer's repair steps are replaced by block/hold_netlist.tcl, because they would change the cells under test. The block has no clock, so the placed design is copied in for the clock-tree stage.

The block as `make block` builds it, with figures read from the routed DEF and the flow's route log (build/block/flow/logs):

| figure | value |
|---|---|
| die | 141.23 by 140.51 um |
| core | 121.92 by 120.12 um, 26 rows of 254 sites |
| cells | 37 of each of the nine logic cells, 5 mt_tiehi, 4 mt_tielo, 136 mt_tap, 1967 mt_fill_1 |
| ports | 19 inputs, 91 outputs, VDD and VSS |
| utilisation | 70 % with the taps (66 % without) |
| wire length | 3523 um, of which 167 um on Metal1 |
| detailed router violations | 0 |

    make block        # runs the flow into build/block/flow, leaves build/block/6_final.odb, .gds and .def, and checks the rows
    make block-route  # the same without the row check
    make block-gds    # streams the GDS again from the routed DEF with the cells' current layouts

`make block` fails unless block/check_rows.py finds, on the routed DEF, that every row starts on a Metal1 and a Metal2 track, has taps no more than 38.4 um apart and has one within 19.2 um of each end. It then prints the wall and CPU time of each ORFS step. The flow runs one thread (BLOCK_CORES, default 1). signoff's check routed judges the block's GDS with the kit's DRC and LVS.

The default comes from these runs of `make block-route BLOCK_CORES=N` on commit 74076e7, timed by block/flow_times.py. Global placement is the sum of the steps 3_1_place_gp_skip_io and 3_3_place_gp. The machine was lightly loaded by other work (load average about 2), and "busy" means that as many `yes > /dev/null` processes as cores ran beside the flow. Each cell gives global placement and then the whole flow, in seconds of wall time.

| threads | 8 cores | 8 cores, busy | 2 cores (`taskset -c 0,1`) | 2 cores, busy |
|---|---|---|---|---|
| 1 | 0.6 / 13.3 | 0.7 / 19.0 | 0.7 / 13.8 | 1.3 / 27.8 |
| 2 | 0.7 / 11.4 | 1.2 / 16.0 | 0.6 / 10.8 | 23.4 / 46.1 |
| 4 | 1.0 / 12.6 | 3.2 / 20.2 | | |
| 8 | 1.1 / 16.0 | 68.3 / 84.5 | 0.9 / 11.3 | 2.9 / 24.2 |

Threads gain at most 3 s on a quiet machine. Where other jobs hold the cores, global placement's threads wait on each other: with 8 threads its two steps took 38.8 s and 29.5 s, as in the second review (46 s and 32 s), and with 2 threads on 2 busy cores 15.7 s and 7.7 s. One thread never took more than 0.7 s a step, and it spends the least CPU time (13.3 s against 26.6 s with 8 threads, quiet), so it is the default.

`make tap-qa` runs qa/tap_distance.py on the routed DEF with the cells' GDS. It measures, from any point of each NMOS and PMOS diffusion, the straight-line distance to the nearest ptap1 or ntap1 of an mt_tap, and fails when one is farther than 19.024 um, the farthest that a row tapped every 38.4 um leaves. In the block that `make block` builds at this commit, `make tap-qa` finds the worst NMOS 9.453 um and the worst PMOS 9.590 um from a tie, because the neighbouring rows' columns stand between each row's own. doc/tap_qa.md derives the limit and records its cases against the kit's LU.a and LU.b. `make tap-qa-case CASE=NAME` draws the case tests/cases/tap_qa/NAME.toml into build/tap_qa with our PCells and checks it at the pitch the case declares, so `make tap-qa-case CASE=nmos_far` fails on one NMOS diffusion 19.233 um from its ptap1.

`make block-central` builds the same kind of block from the central cells alone in build/block-central. Its platform holds only their LEF and layouts, and their own Liberty from build/lib/central (see Testing order). `make block-central-gds` restreams it.

To view the block in KLayout with the kit's layer colours, or in OpenROAD's GUI:

    klayout -l build/block/platform/sg13g2.lyp build/block/6_final.gds
    echo 'read_db build/block/6_final.odb' > build/block/view.tcl && openroad -gui build/block/view.tcl

## Testing order

The five central cells (mt_inv_1, mt_inv_4, mt_buf_4, mt_tap and mt_fill_1, marked `central = true` in cells/cells.toml) carry everything else, so `make test` signs them off first, on their own, and only then goes on to the whole library. Each stage is timed by tools/stage.py.

| stage | what it runs |
|---|---|
| central.build | GDS, LEF and extracted netlists of the central cells |
| central.characterisation | their Liberty, holding only them, in build/lib/central, and their Verilog |
| central.block | the central block in build/block-central, and the tap-distance check on it |
| central.signoff-run | `signoff run signoff/central.toml`, which must end SIGNOFF PASS |
| library.build | GDS, LEF and extracted netlists of every cell, and the library's CDL |
| library.characterisation | Liberty of every cell in build/lib, simulating only the cells that are not central, whose stored results are current |
| library.block | the whole library's block in build/block |
| library.pytest | `make pytest`, which runs the tests on JOBS workers (pytest-xdist) |
| library.qa | the thick-oxide check, pin access against OpenROAD and the tap-distance check on the routed block |
| library.signoff-run | `signoff run signoff/mt.toml` |
| structures.build | the latch-up arrays' layouts and schematics, and the distance check on them |
| structures.signoff-run | `signoff run signoff/structures.toml` on the four arrays, whose ring rows stand in signoff/pending until the rings are built |

The library's half starts only after the central half has passed. signoff exits 0 on SIGNOFF OPEN, so the central run goes through tools/gate.py, which fails unless signoff's last line is SIGNOFF PASS. We accept no open item on the central cells, because every other cell and the block are built on them. The library's run passes on OPEN as described in Signoff and open items.

Every test writes into a run folder of its own under pytest's temporary folder and never into the tree, so the tests run a worker a core. The clock-buffer bench and each cell's FO4 chain take up to half a minute, and several tests read each of them, so tests/conftest.py puts the readers of one simulation on one worker (`--dist loadgroup`) and it runs once.

`make test` ends with the stage table and then the verdict of each sign-off run, read from its build/signoff/NAME/report.json by tools/verdicts.py, so the last lines of its output are the verdicts of mt-central, mt and structures in the order they ran.

signoff/central.toml is named mt-central and writes to build/signoff/mt-central. Like mt.toml, it includes the locked limits, and it judges the two locked corners and carries the same three mt_tap faults, with the central block restreamed for routed:lvs and measured by `make tap-qa-central`. The fast corner is in mt.toml only. signoff's liberty check wants every cell of a Liberty file listed, so the central configuration reads the Liberty files of build/lib/central. These are not committed, because lib/ already holds the same cells with the same figures. The central stage characterises its cells at all three corners, because the library's half builds its Liberty from the results stored in build/char, so build/lib/central also holds a fast file that nothing reads. The committed LEF and Verilog of each central cell are compared with the ones just built, a file at a time, since lef/ and verilog/ hold the other cells too. Only a run over every cell of the list writes meter_taps.lef and meter_taps.v, so the central stage removes any left in build/lef and build/verilog, and the library's stage writes them again.

`make test` ends by printing the stage table with a line for each half. These are two runs of `bash .ci/run` on fresh clones of commit a9c5dc8 with all thirteen cells and the four latch-up arrays, one on all eight cores of this machine and one limited to two (`taskset -c 0,1`):

| stage | 8 cores: wall s | core-min | 2 cores: wall s | core-min |
|---|---|---|---|---|
| central.build | 5.3 | 0.15 | 5.5 | 0.10 |
| central.characterisation | 10.8 | 1.27 | 37.6 | 1.23 |
| central.block | 18.5 | 0.34 | 18.1 | 0.31 |
| central.signoff-run | 23.9 | 1.42 | 41.0 | 1.25 |
| library.build | 8.4 | 0.24 | 8.4 | 0.15 |
| library.characterisation | 35.6 | 4.47 | 123.0 | 4.07 |
| library.block | 22.0 | 0.39 | 26.5 | 0.45 |
| library.pytest | 39.2 | 4.07 | 110.7 | 3.54 |
| library.qa | 2.0 | 0.05 | 1.8 | 0.03 |
| library.signoff-run | 65.0 | 3.93 | 127.0 | 4.01 |
| structures.build | 1.1 | 0.04 | 1.1 | 0.02 |
| structures.signoff-run | 11.8 | 0.39 | 15.2 | 0.40 |
| central.* | 58.6 | 3.18 | 102.2 | 2.90 |
| library.* | 172.2 | 13.14 | 397.6 | 12.26 |
| structures.* | 12.9 | 0.43 | 16.3 | 0.42 |

With the install step, the runs took 244.9 s (16.78 core-minutes) and 517.4 s (15.61 core-minutes). Each ended with the three verdicts below the table. The central sign-off run of each ended SIGNOFF PASS with its three faults caught. The library's ended SIGNOFF OPEN, because the tap QA entry of tap_one_site_far is not caught (doc/tap_qa.md, section Faults). The structures' run ended SIGNOFF OPEN on its nine ring rows, which are pending, after drc, lvs, pex and rebuilt passed on the four arrays and its one fault was caught. The clones had no ../shared beside them, so signoff's lock check had nothing to compare there (N/A). In the working tree it passes for every configuration. The pytest stage ran in one process before, 125.7 s on eight cores in a run of 44be3b3, and now runs a worker a core. It also simulates nine FO4 chains where it simulated one.

## Layout of the repository

| folder | holds |
|---|---|
| cells/ | the cell list (cells.toml) and each cell's schematic in CDL, written apart from the layout |
| pcells/ | technology (layers and rules read from the kit), template, PCells, a placer of rows of cells and the latch-up arrays |
| structures/ | the arrays' description (arrays.toml) and their schematics, written by pcells/arrays.py |
| char/ | the characteriser, which writes the Liberty files |
| views/ | the LEF, Verilog, CDL and datasheet writers, and the arrays' picture |
| lef/, lib/, verilog/, cdl/ | committed views, each made by its writer (lef/ and verilog/ hold a file per cell and one for the whole library, cdl/ the whole library only) |
| mt/ | what the others share: the cell list reader, the kit locator and the SPICE and CDL reader |
| qa/ | our own checks: the thick-oxide check, the pin-access count, the tap-distance check and the arrays' distance check |
| block/ | the routed block: netlist generator, ORFS design and platform files, row check |
| signoff/ | the signoff configurations (mt.toml for the library, central.toml for the central cells, structures.toml for the test structures), the locked limits and the list of open items |
| tests/ | pytest, with cases/ for inputs we write, fixtures/ for files taken from elsewhere and faults/ for planted bugs |
| tools/ | the CI stage timer and the gate on signoff's verdict |
| doc/ | the row template, characterisation, pin access, tap QA, the latch-up arrays, the review table and the cells' datasheets (doc/cells) |

## Adding a cell

A new cell is an entry in cells/cells.toml, its schematic cells/NAME.cdl and, where no PCell draws it yet, a PCell in pcells/cells.py and pcells/library.py. The entry names the cell's kind (logic, tap, fill or tie), its ports in the order that CDL, LEF and Verilog share, the Liberty function of each output, its drive and the PCell with the parameters that draw it and, for the datasheets, the kit's nearest cell (`kit`) with a `kit_note` where the comparison needs one. The CDL gives each port's direction on a `*.PININFO` line, and the LEF writer refuses a schematic whose ports or directions differ from the list. The Makefile, `make gds`, the characteriser, the view writers, the block netlist and the thick-oxide check all read the list, and `make gds` stops if a listed cell names a PCell that does not exist or a PCell draws no listed cell. signoff's configuration keeps its own cell list, which tests/test_cells.py holds equal to ours. A new cell is not central. signoff/central.toml lists the central cells and each of their LEF and Verilog files, and the same test holds it to the cells marked central. Once the views are committed, `make datasheets` writes the new cell's datasheet.
