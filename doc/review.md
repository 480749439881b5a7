# Review findings and what answers them

The design review of the plan lists findings R1 to R8, and a second review of the plan added five cases (doc/design_review.rst). Each row names the test or run that answers the finding, or the later part that will.

## First review

| finding | answered by | state |
|---|---|---|
| R1. The ptap1 fault is invisible to a cell's own LVS | the `[[fault]]` mt_tap_no_ptap in signoff/mt.toml, fails = "drc": signoff's faults check plants tests/faults/mt_tap_no_ptap.patch and LU.b fires on mt_inv_1 laid between two such taps; the entry mt_tap_no_ptap_routed, fails = "routed:lvs", on the same patch, where the block restreamed with the changed mt_tap leaves every NMOS body on an untied substrate | answered for drc and routed:lvs; the QA entry comes with the tap QA check (signoff/pending) |
| R2. The injection terminals are ties, to LVS and to the kit's deck | the array schematics and the die netlist | open, comes with the arrays and the die |
| R3. The ORFS platform's tracks are off the site grid | block/platform/make_tracks.tcl, which qa/pin_access.py reads for its count, and `make pin-access-openroad`, which holds the routed block's own tracks to that file (doc/pin_access.md) | answered: the routed block uses that file, block/check_rows.py holds every row on its tracks, and `make pin-access-openroad` finds OpenROAD's stored points equal to the count |
| R4. The strip model and the finite-difference solve modelled different structures | the estimator's comparison on a plain rectangle | open, comes with the estimator |
| R5. The expected latch-up markers were wrong | pending LU rows written only from a kit run; the tap QA check's at-limit cases | open, comes with the arrays and the tap QA check; the template's tap pitch of 38.4 um keeps every diffusion of a block within 19.2 um of a tie |
| R6. The budget table fitted 8 cores only | tools/stage.py, which .ci/run uses to print each stage's wall time, core-minutes and longest single run | answered; measured figures are in the closing note of the change that made them |
| R7. The ring benches would blow the budget or measure the wrong mode | the ring benches | open, comes with the rings |
| R8. ngspice runs two threads unless told | every deck of char/ is run with `set num_threads=1` in its start-up file, which tests/test_char*.py checks | answered |

## Second review

The five cases of the second review concern parts that are not built yet. They are written as rules for those parts in doc/design_review.rst, and each stands as a row in signoff/pending.
