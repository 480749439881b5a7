# Review findings and what answers them

The plan was reviewed once before any layout was drawn (findings R1 to R8), and a second review of the plan added five cases. Each row names the test or run that answers the finding, or the later part that will.

## First review

| finding | answered by | state |
|---|---|---|
| R1. The ptap1 fault is invisible to a cell's own LVS | the `[[fault]]` mt_tap_no_ptap in signoff/mt.toml, fails = "drc": signoff's faults check plants tests/faults/mt_tap_no_ptap.patch and LU.b fires on mt_inv_1 laid between two such taps | answered for drc; the routed:lvs entry comes with the routed block and the QA entry with the tap QA check (both in signoff/pending) |
| R2. The injection terminals are ties, to LVS and to the kit's deck | the array schematics and the die netlist | open, comes with the arrays and the die |
| R3. The ORFS platform's tracks are off the site grid | the platform copy's make_tracks.tcl and the pin-access script reading the same grid | open, comes with the routed block; the template already puts every site edge on a Metal2 track (docs/template.md) |
| R4. The strip model and the finite-difference solve modelled different structures | the estimator's comparison on a plain rectangle | open, comes with the estimator |
| R5. The expected latch-up markers were wrong | pending LU rows written only from a kit run; the tap QA check's at-limit cases | open, comes with the arrays and the tap QA check; the template's tap pitch of 38.4 um keeps every diffusion of a block within 19.2 um of a tie |
| R6. The budget table fitted 8 cores only | tools/stage.py, which .ci/run uses to print each stage's wall time, core-minutes and longest single run | answered; measured figures are in the closing note of the change that made them |
| R7. The ring benches would blow the budget or measure the wrong mode | the ring benches | open, comes with the rings |
| R8. ngspice runs two threads unless told | every deck of char/ is run with `set num_threads=1` in its start-up file, which tests/test_char*.py checks | answered |

## Second review

These cases were found by reading the plan. Every part that they concern is not built yet, so each is a rule for that part and a row in signoff/pending.

| case | rule for the part | state |
|---|---|---|
| 1. The arrays inject on the wrong side of the taps | In the array, the NMOS sources and the P-side injection terminal lie between the VSS tap line and the well edge, with h = 15 um between tap line and well edge, and the N side mirrors this. The estimator takes R at the sources, not at the terminal. | not built yet |
| 2. The 1.2 V reference ring has no path to a pad | The reference ring is buffered by the kit's 1.2 V cells into a kit digital output pad, which shifts the level to 3.3 V, and that path is simulated to the pad at each corner. | not built yet |
| 3. The 76.8 um array breaks LU.a and LU.b by design | The arrays are built at Xp = 9.6, 19.2 and 38.4 um (20, 40 and 80 sites), which keeps the 4 to 1 range with every diffusion within 20 um of a tie, so the die can be released. | not built yet |
| 4. Rings without an enable can start in a higher mode | One inverter of each ring is a NAND2 whose enable has a pad. The bench holds it low until the ring settles and then releases it, and the prediction includes the NAND2. | not built yet |
| 5. Die LVS passes with ground or injection pads swapped or open | The die gets a connectivity check on metals and vias only, with wells, substrate and taps left out, which compares each pad's connected ports with the structural description and is tested with one swap and one open. | not built yet |
