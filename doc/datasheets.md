# Datasheets

Every cell of the list has a one-page datasheet in doc/cells, and doc/cells/index.md puts all of them in one table beside the kit's nearest cells. views/make_datasheet.py writes them, and it simulates nothing. It reads the committed views and the kit's typical Liberty:

| figure | read from |
|---|---|
| function, drive, PCell and its parameters | the cell list, cells/cells.toml |
| pin directions | the `*.PININFO` line of cells/CELL.cdl |
| size, area and sites | lef/CELL.lef and lef/mt_site.lef |
| pin capacitance, FO4, leakage, max_capacitance | every lib/mt_*.lib, one column or row per corner |
| kit cell's area and FO4 | sg13g2_stdcell_typ_1p20V_25C.lib of the kit |
| layout picture | build/gds/CELL.gds, drawn with the kit's layer properties |

    make datasheets    # draws the GDS if needed, then writes doc/cells/*.md and the PNGs

The corners are whatever Liberty files lib/ holds, ordered as signoff/mt.toml lists its corners, so a new corner appears in every sheet on the next run. The generator stops with a message on a missing or cut Liberty, a cell that a Liberty lacks, a garbled table, units other than ns, pF and pW, a Liberty whose first line does not say what generated it, and a Liberty area that differs from the LEF size. The PNGs carry no metadata, so a rerun on the same inputs writes the same bytes.

## The kit's nearest cell

A cell's entry in the cell list may name the kit cell that it is compared with (`kit = "sg13g2_inv_1"`) and add a sentence for the sheet and the index (`kit_note`). For example, the clock buffers are compared with sg13g2_buf_4 and sg13g2_buf_8, because the kit has no clock buffer, and their notes say so. mt_tap has only a note, because the kit's core library has no tap cell. A new cell therefore needs its entry, its views and `make datasheets`, and nothing in the generator.

Note that the kit's cells are 1.2 V thin-oxide cells. The ratios in the index show what the thick oxide costs and are no like-for-like comparison.

## FO4 against a simulated chain

Each sheet defines its FO4 figures. They are read from the tables alone, while char/fo4.py simulates a chain of five mt_inv_1, each loaded by four of its own kind, on the extracted netlist and measures its third stage (Characterisation, FO4 bench). tests/test_datasheet.py runs char/fo4.py and holds mt_inv_1's typical FO4 delays within 5 % of the chain's. That is tight enough to catch a factor of 2 or a swapped edge, because the chain's rise and fall differ by 16 %.

On the committed netlists and Liberty, `python3 char/fo4.py` and `make datasheets` gave these figures.

| edge | datasheet delay (ps) | chain delay (ps) | difference | datasheet transition (ps) | slew in the chain (ps) | difference |
|---|---|---|---|---|---|---|
| rise | 214.8 | 229.1 | -6.2 % | 205.9 | 243.0 | -15 % |
| fall | 191.5 | 197.7 | -3.1 % | 171.9 | 212.2 | -19 % |

The fall delay passes. The rise delay and both transitions miss, and the test keeps them as listed misses, with the row plan:figure:datasheet_fo4_chain in signoff/pending. The tables predict the chain's delays well at the slews that the chain really has (char/fo4.py prints -0.2 % and +1.4 %), so the error lies in the transitions. At four times the pin capacitance the tables give output transitions 15 to 19 % shorter than the slews that the chain's stage receives, and the shorter input slew then makes the FO4 rise short too. We have not yet found whether the whole-edge pin capacitance or the straight input ramp of the characteriser causes most of it. The ring work is planned to measure both.

The FO4 iteration itself is checked by hand on a Liberty cell whose tables are planes, for an inverting and a non-inverting arc, where the fixed point has a closed form.
