# Datasheets

Every cell of the list has a one-page datasheet in doc/cells, and doc/cells/index.md puts all of them in one table beside the kit's nearest cells. views/make_datasheet.py writes them, and it simulates nothing. Every figure on a sheet is either read from a committed file or worked out from such readings, and a figure that came from a simulation was written into a file by a named run.

The generator is split into four files under views/:

| file | what it holds |
|---|---|
| make_datasheet.py | the sheet and index writer and the command line |
| datasheet_readers.py | the readers of stored results: Liberty, LEF, CDL, the chain's figures, the known errors, the specification rows and the tap pitch |
| datasheet_figures.py | what is worked out from those readings: the FO4 points, the internal and switching energy, the clock balance and the comparison with the chain |
| datasheet_picture.py | the layout picture and the delay plot |

The figures come from these files:

| figure | read from |
|---|---|
| function, drive, PCell and its parameters | the cell list, cells/cells.toml |
| pin directions | the `*.PININFO` line of cells/CELL.cdl |
| size, area and sites | lef/CELL.lef and lef/mt_site.lef |
| pin capacitance, FO4, internal energy, leakage, max_capacitance, max_transition, VDD and temperature | every lib/mt_*.lib, one column or row per corner |
| kit cell's area and FO4 | sg13g2_stdcell_typ_1p20V_25C.lib of the kit |
| the simulated chain's delays and slews | doc/cells/chain.toml, with the figures that `python3 char/fo4.py --cell CELL` printed |
| tolerance against the chain and the known errors of the Liberty | doc/cells/known_errors.toml |
| clock buffer's balance limit, tie cell's tested load and limit | the `[[spec]]` rows NAME_skew and NAME_level of signoff/mt.toml |
| tap pitch | twice the `-distance` of block/platform/tapcell.tcl |
| farthest diffusion from a tie at that pitch | `row_worst` in pcells/template.py |
| LU.a and LU.b | sg13g2_tech_default.json of the kit's DRC rule decks |
| layout picture | build/gds/CELL.gds, drawn with matplotlib in the colours of the kit's sg13g2.lyp |

    make datasheets    # draws the GDS if needed, then writes doc/cells/*.md and the PNGs

The corners are whatever Liberty files lib/ holds, ordered as signoff/mt.toml lists its corners, so a new corner appears in every sheet on the next run. Times are given in ps throughout, max_transition included, capacitances in fF and energies in fJ. The generator stops with a message on a missing or cut Liberty, a cell that a Liberty lacks, a garbled table, units other than ns, pF, V and pW, a Liberty whose first line does not say what generated it, a corner without a voltage or temperature, and a Liberty area that differs from the LEF size. It stops as well on a missing or garbled file among the other sources above, on an inverter or buffer without its chain figures, on a tie cell or clock buffer without its specification row, and on a tap pitch that leaves a diffusion beyond LU.a or LU.b. The PNGs carry no metadata, so a rerun on the same inputs writes the same bytes.

## The kit's nearest cell

A cell's entry in the cell list may name the kit cell that it is compared with (`kit = "sg13g2_inv_1"`) and add a sentence for the sheet and the index (`kit_note`). For example, the clock buffers are compared with sg13g2_buf_4 and sg13g2_buf_8, because the kit has no clock buffer, and their notes say so. mt_tap has only a note, because the kit's core library has no tap cell. A new cell therefore needs its entry, its views and `make datasheets`, and nothing in the generator.

Note that the kit's cells are 1.2 V thin-oxide cells. The ratios in the index show what the thick oxide costs and are no like-for-like comparison.

## FO4 against a simulated chain

Each sheet defines its FO4 figures. They are read from the tables alone, while char/fo4.py simulates a chain of five stages of one cell, each loaded by four of its own kind, on the extracted netlist and measures the third stage (Characterisation, section FO4 bench). Every inverter and buffer has such a chain at the typical corner, and its sheet gives a section FO4 against a simulated chain. That section sets the sheet's typical FO4 delay and transition of each edge beside the chain's, with the difference in percent and whether it lies within the 5 % that tests/test_datasheet.py allows. For a transition, the chain's figure is the slew that the third stage receives on that edge.

doc/cells/chain.toml keeps the chain's figures of every cell and the run that printed them. The test runs char/fo4.py for each cell into its own folder and holds the file equal to that fresh run to 0.1 ps. `python3 char/fo4.py --cell CELL` printed these at commit 2073abc on the committed netlists and Liberty, and `make datasheets` wrote the sheets' figures beside them:

| cell | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|
| mt_inv_1 | -6.3 % | -3.1 % | -15.3 % | -19.0 % |
| mt_inv_2 | -7.1 % | -3.3 % | -14.2 % | -17.8 % |
| mt_inv_4 | -6.9 % | -3.1 % | -14.7 % | -18.5 % |
| mt_inv_8 | -6.9 % | -3.2 % | -14.6 % | -18.3 % |
| mt_buf_2 | +0.6 % | +2.4 % | -0.6 % | +3.1 % |
| mt_buf_4 | -0.2 % | +1.7 % | -0.8 % | +0.4 % |
| mt_buf_8 | -0.6 % | +1.3 % | -1.7 % | -0.6 % |
| mt_clkbuf_4 | -0.2 % | +1.7 % | -1.0 % | +1.0 % |
| mt_clkbuf_8 | -0.6 % | +1.4 % | -2.0 % | -0.1 % |

A difference is the sheet's figure over the chain's, less one. Every buffer lies within 5 %. Every inverter misses on its rise delay and both transitions, and holds its fall delay. The tolerance catches a factor of 2 either way. An inverter's simulated rise and fall delays differ by some 16 %, so the tolerance also catches a swapped edge there. A buffer's differ by less than 5 %, so a swapped edge of a buffer need not show against the chain, and for mt_buf_2 and the clock buffers it would not.

Each miss is an entry of doc/cells/known_errors.toml, which names the cell, the figure and the edge, and gives the tolerance. The test turns every entry into a strict listed miss, and the sheet marks the figure as past the tolerance and a known error. The generator refuses a figure past the tolerance that the file does not list, and a listed one that the sheet's figure has come within the tolerance of, so the sheets and the file always agree. A fixed miss therefore fails the test as an unexpected pass, and its entry, the mark on the sheet and the row plan:figure:datasheet_fo4_chain of signoff/pending go together.

The tables predict the chain's delays well at the slews that the chain really has (char/fo4.py prints both), so the error lies in the transitions. At four times the pin capacitance the tables give an inverter's output transitions shorter than the slews that the chain's stage receives, and the shorter input slew then makes the FO4 rise short too. We have not yet found whether the whole-edge pin capacitance or the straight input ramp of the characteriser causes most of it, nor why the buffers do not show it. The ring work is planned to measure both.

The FO4 iteration itself is checked by hand on a Liberty cell whose tables are planes, for an inverting and a non-inverting arc, where the fixed point has a closed form.

## Switching energy

A sheet gives, for each output edge and corner, the energy that power analysis counts for one transition at the FO4 point. This is the Liberty's internal energy there plus half of C V² of the FO4 load, the usual split of dynamic energy into internal and switching parts. Our characteriser measures the internal energy from the mean of the charge that VDD delivers and the charge that VSS takes in (Characterisation, section Measurements), so the switching energy of one edge equals VDD times that mean charge, and a rise and a fall add up to what VDD delivers over a cycle.

Note that an edge's figure is not what VDD delivers during that edge. VDD charges the load on the rising edge only, and the input's gate charge flows partly through the stage's own supplies, so a per-edge VDD energy would need the input's share as well, which a Liberty does not give.

tests/test_datasheet_simulated.py checks the figure against a second simulation, the FO4 chain of char/fo4.py. Its measured stage sits on supplies of its own and drives its load through a zero-volt source, and char/fo4.py gives each edge VDD times the mean of the stage's supply charges over it, as the characteriser does. The chain's figures below were printed by `python3 char/fo4.py` at commit 27737a4 on the committed netlists and Liberty, and the datasheet's by `make datasheets`:

| edge | datasheet (fJ) | chain (fJ) | difference | load in the chain (fF) |
|---|---|---|---|---|
| rise | 157.8 | 158.9 | -0.7 % | 25.39 |
| fall | 161.3 | 163.6 | -1.4 % | 25.39 |

The test holds both edges within 2 %. The chain's two edges differ by 2.9 %, so a swapped edge puts one of them 3.5 % out, and half of C V² left out or counted twice misses by far more. The load that the chain's stage charges matches four pin capacitances of the Liberty within 0.1 %. The same test file checks the energy lookup by hand on a cell whose power tables are planes.

## Leakage at the corners

Each corner's leakage is simulated at the corner's own temperature, which the sheet reads from the Liberty's operating conditions. The fast corner, fast_3p60V_m40C, is at -40 C against 25 C at the typical corner, and every sheet of a simulated cell says so under its leakage table, with the states in which the fast corner leaks less. The fast corner leaks less than the typical one only where an inverter's NMOS alone is off (when !A). In every other state, and in the mean, it leaks more, so its VDD of 3.6 V and its faster devices outweigh the cold there. For example, mt_inv_1 leaks 0.0145 pW when !A at the fast corner against 0.0695 pW at the typical one, but 3.41 pW against 0.553 pW when A. The sheet's sentence is worked out from the table, so it follows the Liberty.

## Clock balance, tie load and tap pitch

The clock buffers' sheets give |rise - fall| as a percentage of the mean FO4 delay at each corner, beside the specification rows clkbuf_4_skew and clkbuf_8_skew. signoff judges those rows on benches/clkbuf_fo4.sp, where the driving buffer carries only the stage under test, so the stage there sees a shorter input slew than at the sheet's FO4 point. At the typical corner the sheets that `make datasheets` wrote at commit 12ab845 give 2.32 % for mt_clkbuf_4 and 2.49 % for mt_clkbuf_8, and `signoff sim signoff/mt.toml clkbuf --corner typ_3p30V_25C` gave 0.03 % and 0.19 % at commit 74076e7. tests/test_datasheet_simulated.py holds each sheet within 2.5 points of the bench, as tests/test_benches.py holds the tables, because the tables come from a straight input ramp, which makes a buffer's fall some 2 % slower than behind a real buffer.

The balance takes the size of the difference alone, so a factor of 2 on both edges, or a swapped edge of a balanced buffer, moves it by nothing. The test therefore also compares the sheet's rise and fall delays each with the bench's, keeping the sign, and holds each within 10 %. The same bench run gave these at commit 93d3b40:

| cell | edge | sheet (ps) | bench (ps) | difference |
|---|---|---|---|---|
| mt_clkbuf_4 | rise | 255.1 | 244.85 | +4.2 % |
| mt_clkbuf_4 | fall | 261.1 | 244.93 | +6.6 % |
| mt_clkbuf_8 | rise | 245.2 | 236.78 | +3.6 % |
| mt_clkbuf_8 | fall | 251.4 | 237.23 | +6.0 % |

The sheet is the slower on every edge, because its FO4 input slew (about 84 ps) is longer than the bench's (about 49 ps). A factor of 2 puts an edge more than 40 % out either way, and a swapped edge is caught wherever the bench's two edges differ by more than 20 %. The bench's edges differ by 0.2 % at most, so a swapped edge of these buffers cannot show in either figure, and their sheets say so. The comparison is checked on values a ten-thousandth inside and outside 10 % on each side, and the balance formula by hand with each edge the slower in turn.

The tie cells' sheets give the load under which signoff holds their output, with its limit, as the `about` text and the bound of the rows tiehi_level and tielo_level, so the load is stated once, in signoff/mt.toml.

The mt_tap sheet gives the block's tap pitch, twice the `-distance` of tapcell, and the distance from a tie that a row tapped at that pitch leaves, for NMOS against LU.b and for PMOS against LU.a. The generator fails if either passes its rule. For example, a `-distance` of 20.16 um (84 sites of pitch) leaves 19.983 um and passes, while 20.19 um leaves the PMOS 20.012 um from its ntap1 and fails on LU.a. Tap-distance QA derives the distance.

## Layout picture

The picture is drawn from the cell's GDS with matplotlib on a black ground. The layer names and colours come from the kit's sg13g2.lyp through the layer properties reader of pcells/tech.py, which the PCells use as well. Each layer takes the fill and frame colours given there, wells and implants with a light fill so that the devices stay readable, pin shapes hatched and the prBoundary as an outline. A layer's shapes and its legend entry take their colours, fill, hatch and line from one place, and the legend stands on the same black ground, so a light fill such as ThickGateOx's looks the same in both. The legend names every layer drawn in the cell with its GDS number, and the pin labels are written in 12 pt. The image is reduced to a palette of 128 colours, which keeps a sheet's picture between 6 and 17 kB.
