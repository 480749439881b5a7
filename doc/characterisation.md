# Characterisation

Our Liberty files come from char/characterise.py, which simulates every logic cell in ngspice and writes mt_CORNER.lib, one library (named mt_CORNER) for each corner of signoff/mt.toml. It simulates exactly the netlist that `signoff extract` writes (build/extracted/CELL.spice), included as it is and instantiated by its .subckt name, with the model sections that signoff loads for the same corner. signoff's arcs check simulates the same netlist again, so the two must agree within its bounds, and they only do if both measure in the same way. This page says how we measure.

## Corners

| corner | process | VDD | temperature | defined in |
|---|---|---|---|---|
| typ_3p30V_25C | tt | 3.30 V | 25 C | signoff/mt.limits.toml (locked) |
| slow_3p00V_125C | ss | 3.00 V | 125 C | signoff/mt.limits.toml (locked) |
| fast_3p60V_m40C | ff | 3.60 V | -40 C | signoff/mt.toml |

Resistors, capacitors and bipolars use the kit's typical sections at every corner. The characteriser reads the corners the way signoff does, from signoff/mt.toml and the file it includes. An included file's corners come first, and a corner named again may only gain lib, extra_lib or rcx, so the configuration gives the two locked corners their Liberty paths and adds the fast corner whole. A corner that sets a locked value again to another value, or that lacks process, vdd or temp, stops the characteriser. A new corner therefore needs one `[[corner]]` table in signoff/mt.toml and nothing in the code.

## Cells and tables

The cells come from the cell list, cells/cells.toml, which gives each logic cell the Liberty function of its output and a drive. The table indexes are in char/tables.toml, and each cell's loads are those of the index times its drive. A new cell needs nothing in the code.

## Running it

| command | what it does |
|---|---|
| `python3 char/characterise.py` | every cell of the list at every corner, into build/lib, which `make lib` uses |
| `python3 char/characterise.py --cells mt_inv_1 mt_tap mt_fill_1 --corners all --jobs 2` | some cells, all corners, two ngspice runs at a time |
| `python3 char/characterise.py --config tests/cases/char/config_three.toml` | the corners of another configuration |
| `python3 char/characterise.py --cells mt_inv_1 mt_tap --subset --out build/lib/part` | Liberty files that hold these cells alone |
| `python3 char/characterise.py --schematic` | on cells/CELL.cdl, into build/char/schematic, for work before a layout exists |
| `python3 views/make_verilog.py --lib lib/mt_typ_3p30V_25C.lib` | build/verilog/CELL.v from the typical Liberty, and build/verilog/meter_taps.v when it holds every cell of the list |
| `python3 char/fo4.py --corner fast_3p60V_m40C` | the FO4 bench below, at one corner against its own Liberty (default: the typical corner) |

`--jobs` defaults to the number of cores. Each ngspice run gets its own folder under build/char/CORNER/CELL/RUN with the deck (deck.sp), the log and the waveforms, and its own .spiceinit. That start-up file sets `num_threads=1`, because ngspice otherwise starts two OpenMP threads, and loads the kit's OSDI models. ngspice is started with SPICE_USERINIT_DIR pointing at the run folder and PDK=ihp-sg13g2.

Every cell's results are kept in build/char/CORNER/CELL/result.json with a hash of the netlist they came from and a hash of their setup: the files that simulate and measure them (char/characterise.py, cells.py, logic.py, measure.py and spice.py, and the arcs and leakage decks in char/templates), the corner, the table's slews and the cell's entry with its loads. A Liberty file holds every cell of the table unless `--subset` is given, so a run with `--cells` takes the other cells from their stored results, and it stops if one is missing or if either hash has changed since. `--cells` with no name simulates nothing and writes the Liberty files from stored results alone.

With `--reuse`, a chosen cell is simulated at a corner only where its stored result there is not current by both hashes. The Makefile always passes it, and the Liberty files are file targets that depend on the extracted netlists, the committed LEF (for the areas), the characteriser's files, the cell list and the corners' configuration. A second `make` with nothing changed therefore does nothing. After a change to one cell's schematic, make extracts that cell again, and after a change in pcells/ it draws and extracts every cell again (about a second a cell). The characteriser then simulates only the cells whose extracted netlist has changed, because an unchanged netlist leaves its results current. After a change to one of those files, every cell is simulated again, and after one to char/liberty.py or char/fo4.py none is. tests/test_build.py shows this on a copy of the project with its build: make has nothing to do, a comment added to cells/mt_tiehi.cdl extracts that cell alone and simulates nothing, and a wire capacitance changed in its extracted netlist gives three ngspice runs, its leakage run at each corner, and no other.

`make test` builds from clean. Its central half runs `make lib-central`, which simulates the central cells (those marked `central = true` in the cell list) and writes their own Liberty files to build/lib/central with `--subset`. These files are not committed, because lib/ already holds the same cells and signoff/central.toml judges the files just built. The library's half then runs `make lib`, which finds the central cells' results current and simulates only the other cells.

The characteriser prints, and writes to the file that `--timing` names (build/char/timing.csv by default), the number of runs of each cell and corner, their wall and CPU seconds summed, and the longest single run. `make lib-central` writes build/char/timing-central.csv instead, so that the library's stage of `make test` keeps the central stage's table. Every ngspice run's wall time also goes, a line each, to the file that `--runs` names (build/char/runs.tsv by default). `make lib` points it into build/runs/characterisation, and `make test` into the folder of its stage, where the CI stage timer reads it.

## Benches

A logic cell has three kinds of run at each corner.

| run | count | what it holds |
|---|---|---|
| slewN | one for each index slew | for each index load in turn, one transient with the input rising and then falling |
| leakage | one | a DC operating point for each input state |
| maxcapN | none where the largest load is still quick enough, else one, seldom up to three | the largest slew at five loads around the expected max_capacitance |

The input is a straight ramp from rail to rail whose 20 to 80 % part lasts the table's slew, so the whole ramp lasts slew / 0.6. The output carries an ideal capacitor of the table's load. After each edge the bench waits 2 ns plus 40 ps for every fF of load divided by the cell's drive, and a measurement fails if the output has not come within 0.2 % of its rail by then, because the charge figures below need a settled end.

The deck templates are in char/templates. Transients use `method=gear reltol=1e-4 trtol=0.15` with a largest step of a thousandth of the run. These settings were compared once, while the characteriser was written, with runs at `reltol=1e-5` and a step 200 times shorter on mt_inv_1 at three slews and all seven loads. Delays and slews agreed within 0.4 ps and 0.25 % at about 1 % of the CPU time. That comparison is not kept as a script, so no command here repeats it. ngspice prints 15 digits (`numdgt=15` in the start-up file), because with fewer the first time points after a late breakpoint can print as the same time.

## Measurements

The library header states the thresholds, and char/measure.py uses the same constants, so the two cannot drift apart.

| quantity | definition |
|---|---|
| delay | from the input's 50 % crossing to the output's 50 % crossing |
| transition | the output's 20 to 80 % time, with `slew_derate_from_library : 1` |
| pin capacitance | charge delivered by the input source over one edge, less its standing current, divided by VDD; measured at the lightest load and the index slew nearest 50 ps, given for each input edge as rise_capacitance and fall_capacitance, with capacitance their mean |
| internal energy | for each output edge, half the sum of the energy that VDD delivers and the charge that VSS takes in times VDD, less half of C V2 of the load, each charge less its standing current |
| leakage | DC power from all sources (supplies and input), in each input state with `when`, and cell_leakage_power as their mean |

The energy definition gives each edge its own short-circuit and inner energy, both positive, and a rise plus a fall adds up to what the supply gave less C V2, which is the sum that signoff compares. For example, lib/mt_typ_3p30V_25C.lib (from `make lib`) gives mt_inv_1 at 20 ps and 1 fF a rise_power of 13.7 fJ and a fall_power of 16.2 fJ, about 30 fJ together, while C V2 of the load itself is about 11 fJ. The sum holds up to max_capacitance. At the slow corner the largest table load lies past it, and there the output is still charging at the end of the wait, so the current taken off as standing current holds part of the load's charge, and rise_power plus fall_power there fall short of what the supply gave less C V2.

The leakage operating points run at gmin = 1e-15 S. At ngspice's default of 1e-12 S the junction conductances carry picoamperes, which is more than a thick-oxide inverter leaks at 25 C.

Charge over swing is the capacitance that a driver sees, with the Miller charge through the gate-drain overlap included, which is also how signoff measures it. It hardly depends on slew or load, because the integral runs until the output has settled.

## Tables

Delay, transition and energy tables are 7 by 7 in input slew and output load. The slews run from 20 ps to 1.6 ns for every cell, and the loads run from 1 to 250 fF times the cell's drive, so that mt_inv_4 gets four times the loads of mt_inv_1. The largest slew is the library's max_transition (`default_max_transition` and each input's `max_transition`). A ring stage of mt_inv_1 presents about one input capacitance plus wire, which sits between the second and third load points, and an FO4 chain stays well inside the tables.

The upper ends hold at every corner. No cell loaded up to its max_capacitance hands on a transition above 1.6 ns, and max_capacitance never lies beyond the largest load (see below). The lower end of the slews does not hold for a strong cell with a light load. At its lightest load point (4 fF) and the 20 ps slew, the output fall of mt_inv_4 takes 13.8 ps at the typical corner and 9.6 ps at the fast corner, so an mt_inv_4 driving a single small input hands the next stage a slew below the first index, and STA extrapolates down to it. The kit's own tables start at 18.6 ps and share this.

## max_capacitance

max_capacitance is the load at which the slower output transition (the larger of rise and fall), with the input at the largest table slew, reaches that same slew, which is the library's max_transition. A cell loaded up to max_capacitance therefore hands the next stage a slew that is still inside the tables.

We find it by simulation. The first guess is interpolated in the last row of the transition tables, or carried on straight past their last load. The maxcap run simulates the largest slew at 0.94, 0.97, 1.00, 1.03 and 1.06 times the guess, and the answer is interpolated between the two loads that bracket max_transition. If none do, the next guess is carried on from those runs, and after three rounds the characteriser stops with an error that names the cell, the corner and the transitions and loads of the last round.

max_capacitance is never more than the cell's largest table load (250 fF times its drive), because past that load STA would extrapolate the tables. When the slower transition at that load is still below max_transition, max_capacitance is the largest load and no search runs. This is the case for every cell at the fast corner.

`make lib` wrote these values (in fF) into the committed Liberty files.

| cell | typ_3p30V_25C | slow_3p00V_125C | fast_3p60V_m40C |
|---|---|---|---|
| mt_inv_1 | 208 | 131 | 250 (largest load) |
| mt_inv_2 | 417 | 264 | 500 (largest load) |
| mt_inv_4 | 834 | 528 | 1000 (largest load) |
| mt_inv_8 | 1667 | 1055 | 2000 (largest load) |
| mt_buf_2 | 430 | 273 | 500 (largest load) |
| mt_buf_4 | 858 | 544 | 1000 (largest load) |
| mt_buf_8 | 1716 | 1087 | 2000 (largest load) |
| mt_clkbuf_4 | 858 | 543 | 1000 (largest load) |
| mt_clkbuf_8 | 1716 | 1086 | 2000 (largest load) |

signoff does not simulate max_capacitance, so tests/test_char_ngspice.py checks it at one point. It finds max_capacitance of mt_inv_1 on its schematic at the typical corner, and then a separate deck with plain `.meas` statements drives a 1.6 ns ramp into that load and into half of it. The slower transition must lie within 2 % of 1.6 ns at the full load and below 75 % of it at half, so a result twice too large or too small fails. A second test does the same at the fast corner, where max_capacitance must be the largest load without a maxcap run, and the separate deck must find the slower transition at that load below 1.6 ns and within 2 % of the characteriser's own figure.

## Physical cells

mt_tap and mt_fill_1 have no logic and are not simulated. Like the kit's fill cells, they get their area, `dont_touch`, `dont_use`, a footprint and a cell_leakage_power of 0, and mt_fill_1 is marked `is_filler_cell`. Both get the VDD and VSS pg_pins like every other cell. Their Verilog is an empty module with no ports, as in the kit's own sg13g2_fill cells.

Area is the LEF SIZE of lef/CELL.lef or, where there is no LEF yet, the prBoundary (189/4) of build/gds/CELL.gds. The characteriser stops if neither exists.

## Tie cells

mt_tiehi and mt_tielo have no input, so they get their function and leakage but no arcs. Their extracted netlists have no path from VDD to VSS (the output's only device is fully on with no voltage across it), and the leakage run gives noise of either sign near 1e-18 W. The characteriser writes a tie's leakage as zero when it is smaller than 1 fW either way, which lies below the 1e-15 S gmin of the leakage run times VDD squared. A tie whose run gives more than that in magnitude is kept as it is, and a negative one still stops the run. An inverter leaks some 0.07 to 0.55 pW at the typical corner, far above this floor.

## Verilog

views/make_verilog.py writes one behavioural module for each cell of the typical Liberty, with its ports in the cell list's order, with an `assign` of the Liberty function and a `specify` path for each timing arc. VDD and VSS are inout ports after the signals where USE_POWER_PINS is defined. The rise and fall path delays are the cell_rise and cell_fall entries at the index slew of 0.1 ns and at the index load nearest four times the cell's own input capacitance, that is a fan-out of four of itself. For mt_inv_1 that is the 25 fF column. Both entries lie inside their tables, as signoff requires.

## FO4 bench

char/fo4.py is a second look at the tables as a whole. It simulates a chain of five mt_inv_1, each driving the next stage and three more mt_inv_1 whose outputs are left open, on the extracted netlist at one corner (the typical one unless `--corner` names another), and measures the third stage. It then looks up cell_rise and cell_fall of that corner's Liberty at the input slew that the third stage actually received and at four times the pin capacitance, with no wire added, because the extracted netlist holds the wiring of each cell's own output. It prints both figures and their difference for each edge and for the mean. The third stage sits on supplies of its own and drives its load through a zero-volt source, so the script also prints each output edge's energy, VDD times the mean of the charge that the stage's VDD delivers and its VSS takes in, and the load that the stage charged. The datasheets' switching energy is compared with that energy.

`--cell` names another inverter or buffer of the cell list, whose chain is built the same way from five of its own kind, each loaded by four. The run folder is build/char/fo4/CELL/CORNER unless `--out` names another. Every logic cell's datasheet sets its FO4 figures beside its own chain's at the typical corner (Datasheets, section FO4 against a simulated chain).

After `make all`, `python3 char/fo4.py --corner CORNER` printed this for each corner on the committed netlists and Liberty. The times are the mean of the rise and fall delays of the third stage.

| corner | simulated (ps) | Liberty (ps) | difference |
|---|---|---|---|
| typ_3p30V_25C | 213.4 | 214.6 | +0.5 % |
| slow_3p00V_125C | 328.5 | 330.1 | +0.5 % |
| fast_3p60V_m40C | 151.5 | 153.2 | +1.1 % |

The largest difference of a single edge is the fall at the fast corner, at +3.5 % (137.0 ps simulated, 141.8 ps from the Liberty). The FO4 delay of mt_inv_1 is therefore about 213 ps at the typical corner, 329 ps at the slow corner and 152 ps at the fast corner.

## Clock-buffer and tie benches

Two benches in benches/ feed spec rows of signoff/mt.toml, and `signoff sim signoff/mt.toml clkbuf` (or `tie`) runs one of them alone on the extracted netlists.

benches/clkbuf_fo4.sp drives each clock buffer from one of its own kind and loads it with four more, whose outputs are open. It prints the middle stage's rise and fall delay, their difference as a share of their mean, its input slews and its output transitions. The limit on that share is 10 % at the typical corner only. benches/tie_load.sp loads each tie output with the inputs of eight mt_inv_8 and a 100 kohm resistor to the other rail, about 33 uA, and prints how far the output lies from its own rail as a share of VDD. Its limit is 10 % at every corner.

| figure | typ_3p30V_25C | slow_3p00V_125C |
|---|---|---|
| mt_clkbuf_4 rise, fall (ps) | 244.9, 244.9 | 369.4, 379.6 |
| mt_clkbuf_4 difference | 0.03 % | 2.7 % |
| mt_clkbuf_4 output transition rise, fall (ps) | 85.5, 82.5 | 128.7, 125.4 |
| mt_clkbuf_8 rise, fall (ps) | 236.8, 237.2 | 356.4, 366.8 |
| mt_clkbuf_8 difference | 0.19 % | 2.9 % |
| mt_clkbuf_8 output transition rise, fall (ps) | 82.8, 80.0 | 124.5, 121.3 |
| mt_tiehi, HI below VDD | 3.1 % | 5.0 % |
| mt_tielo, LO above VSS | 2.2 % | 3.5 % |

Note that the typical Liberty, read at a straight 100 ps input ramp and four times the pin capacitance, gives a larger difference for the clock buffers (2.7 % for mt_clkbuf_4 and 3.0 % for mt_clkbuf_8, against 6.8 % for mt_buf_4), because its fall delays come out about 2 % slower than behind a real buffer. tests/test_benches.py compares both delays of the bench with the Liberty at the bench's own input slews (within 5 %, and within 2.5 points on the difference), and the tie levels with a second run on the schematics at the same load (within 3 %).

## Limits

The characteriser handles cells with one output and at most one input, which covers every cell of the plan. A cell with no input (a tie cell) gets its leakage and function but no arcs. Whatever it cannot handle stops it with a message that names the cell, before a wrong figure can reach the Liberty.

| shape | message, for example |
|---|---|
| two inputs or two outputs | `mt_two_inputs has inputs (A B) and outputs (Y); only cells with one output and at most one input are characterised` |
| a function that ignores the input | `mt_inv_1: Y = A & !A does not follow the input A, so it has no arc to time` |
| an output that does not follow the input in simulation | `Y sits at 3.3 V after mt_stuck at typ_3p30V_25C, slew 20 ps, load 1 fF, A rising, so it does not follow the input as Y = !A says` |
| a transition that the max_capacitance search cannot bring to max_transition | `mt_inv_1 at typ_3p30V_25C: the max_capacitance search found no load that brings the output transition to 1600 ps in 3 rounds; ...` |
| a transition that does not grow with the load | `mt_inv_1 at typ_3p30V_25C: the max_capacitance search stops, because the output slew does not grow with the load` |

A multi-input cell would need a choice of state for its side inputs in every arc, which is why it is refused. The test inputs for these cases are in tests/cases/char (mt_two_inputs.cdl, mt_two_outputs.cdl and mt_stuck.cdl), and the search cases replace the ngspice sweeps with a formula.

The input edge is a straight ramp. signoff can drive a measured gate waveform given as `[models] waveform` in signoff/mt.toml, and the characteriser stops with an error while that is set, because the two would then measure different edges.
