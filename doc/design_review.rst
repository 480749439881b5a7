Design review
=============

The plan was read in three reviews before most of its parts were built, and every finding below changed it. In the first review (R1 to R8) three reviewers each hunted one kind of fault (ordinary operation, limits and errors and mode changes, and the budgets), and every finding was checked against the kit's files or signoff's manual. The second review (C1 to C5) read the plan and the SG13G2 Process Specification, and nothing was simulated for it. The third review (S1 to S5) read the changed plan, worked the cases with the kit's netlists and Liberty, and ran ngspice where numbers were needed. The fourth review (T1 to T5) read the locked specification of the structures and the plan for the estimator, the NAND2 cells and the rings, and ran small solves and one ngspice run. The fifth review (U1 to U5) read the landed tap QA and arrays, the kit's pad cells, filler script and OpenROAD platform, and worked the die's cases by hand. The sixth review (V1 to V4) worked the moved tap on a scratch copy of the routed block with the fault applied, and read the kit's IO Liberty for the reference ring's pad. Where a later review changed the fix of an earlier one, the row gives the plan as it now stands.

A finding is critical when, left in, the die or the latch-up study would give a wrong answer that no check shows, serious when a check or CI would fail a correct design, pass a wrong one or break its budget, and minor when it only costs CPU time or breaks a rule of the project.

Where the part is built, the last column names the test or run that answers the finding and says what it leaves out. Where it is not, the finding stands in signoff/pending under the key given until the part is built and its case is run.

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1. The ptap1 fault is invisible to a cell's own LVS
     - With its ptap1 deleted, mt_tap still passes signoff's lvs, because ntap1 and ptap1 are wires to it and a tap's ties to the wells are not judged in its own cell. A fault entry with fails = "lvs" is never caught, and the faults check then fails CI.
     - serious
     - One patch (tests/faults/mt_tap_no_ptap.patch) carries one named entry for each check that must catch it. In drc, LU.b fires on a row cell that signoff lays between two such taps. In routed:lvs, mt_tap's GDS is rebuilt and the block's GDS is restreamed without routing again, which leaves every NMOS body on an untied substrate. A third entry, a command that runs our tap QA check, comes with that check.
     - The ``[[fault]]`` entries mt_tap_no_ptap (fails = "drc", build ``python3 pcells/make_gds.py mt_tap``), mt_tap_no_ptap_routed (fails = "routed:lvs", build adds ``make block-gds``) and mt_tap_no_ptap_qa (command ``make tap-qa``, which stops with "no ptap1 in it") in signoff/mt.toml, planted by the faults check of ``signoff run``, which ``make test`` runs. All three are caught.
   * - R2. The injection terminals are ties, to LVS and to the kit's deck
     - INJ_P is pSD Activ in the substrate and INJ_N is N+ Activ in the NWell apron. Extraction joins INJ_P to VSS and INJ_N to VDD, so an array schematic with four separate nets fails lvs ("the ports VSS and INJ_P are shorted"). On the die every sg13g2_io cell ties vss and iovss to the substrate, so every substrate-tied ground is one net.
     - serious
     - Array schematics draw each terminal as a ptap1 to VSS or an ntap1 to VDD. The die netlist joins every substrate-tied ground through ptap1 devices and keeps the pads separate. LVS therefore cannot tell those pads apart, and the die connectivity check (C5) covers their wires instead. The estimator states that it leaves out the substrate's return path through other ties.
     - The arrays' part is built. pcells/arrays.py writes each array's schematic (structures/) with every terminal as a ptap1 to the substrate node or an ntap1 to the VDD node, and signoff's lvs matches all four arrays with their four ports (doc/arrays.md). The die's part and the estimator's statement are not built yet (plan:part:die, plan:part:estimator).
   * - R3. The ORFS platform's tracks are off the site grid
     - The kit's ORFS platform puts Metal2 tracks every 0.42 um in x and Metal1 every 0.48 um in y, the reverse of the technology LEF. A site edge then meets a Metal2 track only every 7 sites, a pin with two access points on the 0.48 um grid can get one in the block, and the pin-access count says nothing about routing.
     - serious
     - Our platform copy (block/platform/make_tracks.tcl) sets Metal1 to Metal5 at 0.48 um in x and 0.42 um in y from a zero offset, and qa/pin_access.py reads its grid from that file.
     - ``make block`` runs block/check_rows.py on the routed DEF, which fails a row whose origin is off the Metal1 or Metal2 tracks or whose site is not a whole number of Metal2 pitches (test_a_row_off_the_metal2_tracks_fails in tests/test_block.py). ``make pin-access-openroad``, in the qa stage of ``make test``, fails when the routed block's tracks are not those of make_tracks.tcl or when OpenROAD's on-grid via points differ from our count (test_block_tracks_apart_from_ours_disagree in tests/test_qa_pin_access.py).
   * - R4. The strip model and the finite-difference solve modelled different structures
     - A strip fed along one edge and drained along the other gives R = R_s h / Xp (0.78, 0.39 and 0.20 R_s at Xp = 19.2, 38.4 and 76.8 um), while a solve with a 1 um terminal and 1 um tap dots gives 1.44, 1.66 and 2.20 R_s. Every array misses 10 %, and the two models name opposite worst arrays.
     - critical
     - Both models use the drawn tie contacts, dotted every Xp and held at 0 V, and inject at the drawn terminals. The strip model is solved in closed form as a Fourier series in x for the periodic strip. The finite-difference grid is halved until R moves by less than 1 %. The two are compared on a plain rectangle first, then on every array, and arrays where they differ by more than 10 % are listed.
     - not built yet (plan:part:estimator)
   * - R5. The expected latch-up markers were wrong
     - The deck counts the injection terminals as ties, so at Xp = 38.4 um no diffusion lies more than 19.2 um from one, and LU.a and LU.b stay clean there and mostly clean at 76.8 um. A pending row with nothing failing under it is itself a failure. Note that LU.a flags any portion of a diffusion beyond 20 um, while LU.b flags only a diffusion no part of which is in reach.
     - serious
     - Pending rows for LU markers are written only from a real run of the kit's deck. Our tap QA check measures from any point of a diffusion for both wells and counts only the supply ties of mt_tap. Its at-limit cases are run once through the kit's deck to show where each rule fires.
     - qa/tap_distance.py measures every diffusion from any point, for both wells, against ties of mt_tap only (doc/tap_qa.md). tests/test_qa_tap_distance.py runs the cases of tests/cases/tap_qa: a row at the limit passes, and one tap column a site too far fails on NMOS only (nmos_far) and on PMOS only (pmos_far). The kit's deck was run once on those cases and on past_rule, and its results are recorded in doc/tap_qa.md: LU.a and LU.b fire on none of the cases at the limit, and on past_rule LU.b passes an mt_inv_8 part of which is in reach while LU.a flags only the part beyond 20 um. ``make tap-qa`` runs the check on the routed block in the qa stage of ``make test``. signoff/pending holds no LU row, because no kit run has fired on a layout of ours. The fault entry tap_one_site_far is not caught by this check, because the block's staggered columns still cover the moved tap (mt:faults:tap_one_site_far in signoff/pending).
   * - R6. The budget table fitted 8 cores only, and left stages out
     - The shares added up to 58 of 60 minutes on 8 cores, with no row for the faults step, extraction, the array and die builds or the estimator. On 2 cores the parallel stages grow up to four times, to about 200 minutes, past CI's hard limit.
     - serious
     - Every stage is budgeted in core-minutes and by its longest single run, the total is held to 60 minutes on 2 cores (the plan, section Budgets), and CI prints both figures for each stage.
     - tools/stage.py wraps the install step of CI and each stage of ``make test``. It counts the CPU time of the stage's whole process tree, orphans included, and prints the stage's wall time, core-minutes and longest run, then a total with its time on 2 cores (tests/test_stage.py). The characteriser reports each ngspice run to it. Nothing fails CI when the total passes 60 minutes, and the faults step is timed inside each sign-off stage (central.signoff-run and library.signoff-run), not on its own.
   * - R7. The ring benches would blow the budget or measure the wrong mode
     - A thick-oxide stage is about 87 ps at the typical corner, so a 50 MHz ring needs about 115 stages, and the extracted mt_inv_8 ring at the slow corner takes about 12 minutes a run. A 101-stage ring started with ``uic`` had not reached its fundamental mode after 16 ns and would print about twice the frequency.
     - serious
     - Every ring is started from its enable (C4), which the bench holds low and then releases. The bench saves only the measured node and prints the frequency over three periods after the first, and its spec rows name the typical and the slow corner. The stage count is chosen from one measured run of the largest ring, whose extracted run at the slow corner must fit the budget.
     - not built yet (plan:part:rings)
   * - R8. ngspice runs two threads unless told
     - Without ``set num_threads=1``, ngspice here runs two OpenMP threads and ignores OMP_NUM_THREADS, so every characterisation run costs 1.5 times the CPU and breaks the one-thread rule.
     - minor
     - Every deck we run sets ``num_threads=1`` in its start-up file.
     - char/spice.py writes a .spiceinit with ``set num_threads=1`` into the folder of every run and points SPICE_USERINIT_DIR at it. tests/test_char_ngspice.py checks that ngspice reads it (test_ngspice_reads_the_start_up_file, where the deck echoes threads=1), that the leakage deck and one slew deck of mt_inv_1 carry it (test_every_deck_sets_one_thread), and that no other module of char/ calls Popen, subprocess.run or os.system (test_only_spice_run_starts_ngspice). The ring benches are not built yet (plan:part:rings). The arrays have no bench, because nothing simulates them.
   * - C1. The arrays injected on the far side of the taps
     - INJ_P sat 15 um below the VSS tap line while every NMOS lay above it, so the taps collected the current before it reached a source. At Xp = 19.2 um the terminal sees about 1.9 R_s and an NMOS at most about 0.5 R_s, so I_trg+ came out about four times too low, and the silicon would not have tested h = 15 um.
     - critical
     - Each array stacks tap row, P apron, inverter row and N apron, ending on a tap row (the plan, section Latch-up arrays). The ptap1 line lies h = 15 um below the inverter row's NWell edge and the next tap row's ntap1 line h above it, so the NMOS sources lie between the ptap1 line and the edge and the PMOS sources between the edge and the ntap1 line, as in the latch-up thesis (chapter 6, section 6.2). mt_inj, placed midway between two tap columns, holds both terminals as close to the well edge as the rules allow. The estimator takes R at the nearest source.
     - The stacked geometry is built (doc/arrays.md). tests/test_arrays.py reads each array's drawn polygons and finds every NMOS between its ptap1 line and the NWell edge and every PMOS between the edge and its ntap1 line, with line and edge 15 um apart within one grid step, and every terminal midway between two tap columns and NW.f1 or NW.e1 from the edge. The estimator's part, R at the nearest source, is not built yet (plan:review:arrays_injection_side).
   * - C2. The 1.2 V reference ring had no working path to a pad
     - A 3.3 V mt_buf_8 with a 1.2 V input never toggles.
     - critical
     - The reference ring's output is divided by kit flip-flops (S4), and kit buffers drive sg13g2_IOPadOut16mA, which shifts the level to 3.3 V. That path is simulated to the pad at each corner.
     - not built yet (plan:review:reference_ring_divider)
   * - C3. The 76.8 um array broke LU.a and LU.b by design
     - In the first geometry, diffusions midway between taps at Xp = 76.8 um lay about 38 um from a tap, so no release of the die could be cut.
     - serious
     - The die carries arrays at Xp = 9.6, 19.2, 38.4 and 76.8 um (20, 40, 80 and 160 sites). The second review's rule of 9.6, 19.2 and 38.4 um only is dropped, because in the stacked geometry every period holds a terminal that is a tie in the kit's sense, and the array PCell leaves out any cell beyond 20 um of every tie and terminal (S2).
     - The four arrays are built at 9.6, 19.2, 38.4 and 76.8 um, and signoff's drc (the kit's default and maximal decks) passes on all four with no LU.a or LU.b marker. At 76.8 um the PCell leaves out 30 of 120 inverters, and ``make array-qa`` finds the worst diffusion 19.423 um from a tie or terminal (doc/arrays.md).
   * - C4. Rings without an enable can start in a higher mode
     - The nodes of a plain ring leave mid-rail together on silicon. A 115-stage ring at 90 ps a stage should show about 48 MHz at the pad and may show about 145 MHz, and nothing off chip can tell.
     - critical
     - One stage of each ring is a NAND2 (mt_nand2_1, or mt_nand2_4 for the stronger rings) whose other input is the ring's enable, on its own pad and held low until the supply has settled. The bench holds the enable low, releases it and lets the ring settle before it measures, and the frequency prediction includes the NAND2 stage. The 3.3 V rings' enables come through IOPadAnalog pads (S1).
     - not built yet (plan:review:ring_enable)
   * - C5. Die LVS passes with ground or injection pads swapped or open
     - The substrate joins INJ_P, VSS and every other substrate-tied ground, so a swapped or missing wire between those pads still matches.
     - critical
     - Our connectivity check extracts the die's nets from metals and vias alone, with wells, substrate and ties left out, and compares the ports reached from each pad cell's core-side pin (S5) with the die's structural description. Its tests plant one swap (INJ_P with VSS of one array) and one open (a ring's VSS wire), and both must fail.
     - not built yet (plan:review:die_connectivity)
   * - S1. The ring enables arrived at 1.2 V
     - IOPadIn's p2c is driven by a thin-oxide inverter on the 1.2 V core supply. A 3.3 V NAND2 (hv NMOS 0.90/0.60 twice in series, hv PMOS 1.74/0.50) with B at the core high level keeps Y at 3.13 V (tt), 2.89 V (ss, 125 C) and 3.33 V (ff, -40 C), because B must pass 1.45 to 1.65 V to switch it. A bench that drives EN from a 3.3 V source passes anyway.
     - critical
     - The 3.3 V rings' enables come through IOPadAnalog pads, which pass 3.3 V, and IOPadIn serves only the reference ring. Each ring's bench joins the kit's pad netlists to the ring's extracted netlist, and there is no die-level bench (U4).
     - not built yet (plan:review:ring_enable)
   * - S2. The array pitches rested on two readings of "tie"
     - With supply ties only, a diffusion midway between taps at Xp = 38.4 um lies sqrt(19.0^2 + 14.1^2) = 23.6 um from a tie, and the limit is an Xp of about 28.9 um. With terminals as ties, the kit's deck passes even 76.8 um (LU.b by whole polygon, LU.a by max(\|dx\|, \|dy\|) at about 19.0 um), while the straight-line distance there is about 21.7 um. The plan had dropped 76.8 um under one reading and kept 38.4 um under the other.
     - serious
     - We take the kit's reading. The terminals are ties, because INJ_P and INJ_N are held at VSS and VDD except while a trigger current is injected. The array PCell places mt_fill_1 instead of mt_inv_4 wherever a diffusion would lie beyond 20 um of every tie and terminal, measured in a straight line from any portion, so all four pitches pass the rules' text and not only the deck. Nothing is left out at 19.2 and 38.4 um, and at 76.8 um only a few cells of each period are, all far from the terminal. The tap QA check of blocks still counts only mt_tap, because blocks hold no terminals.
     - ``make array-qa`` (qa/array_distance.py) measures every diffusion from any point in a straight line against ties and terminals alike, with the limit of 20 um, and its cases in tests/cases/arrays pass a diffusion 5 nm inside and fail one 5 nm outside in each well. The fault array_keeps_every_cell keeps every inverter at 76.8 um. The kit's decks still pass that layout, and the faults check of ``signoff run signoff/structures.toml`` finds that ``make array-qa`` catches it (60 diffusions, up to 21.592 um). tests/test_arrays.py holds the drawn arrays inside the union of 20 um circles round their ties, drawn as inscribed polygons, and shows each left-out cell outside the circumscribed ones.
   * - S3. Changing one characterisation term would break the ring that passes
     - The mt_inv_1 ring is predicted within 0.2 % (typical) and 0.5 % (slow) because the straight ramp (-5.5 %) and the whole-edge pin capacitance (+7.9 %) cancel. Fixing either alone moves the prediction to 6 to 8 %, past the 5 % limit.
     - serious
     - The ring work measures both terms on every drive. If they stop cancelling, they change together (a ``[models] waveform`` shared with signoff and a switching capacitance) or not at all, and the 5 % limit never changes.
     - not built yet (plan:review:ring_prediction_terms). Today char/characterise.py stops when signoff/mt.toml sets a ``[models] waveform``, because it drives a straight ramp (test_a_waveform_in_the_configuration_stops_the_characteriser in tests/test_char.py).
   * - S4. The reference ring outruns its output pad
     - sg13g2_inv_1 at about 28 ps a stage (tt) and 44 ps (ss) gives a 21-stage period of 1.2 and 1.85 ns. IOPadOut16mA's rise transition is 0.51 ns at 1 pF and 0.94 ns at 3 pF (tt), and 0.77 and 1.43 ns (ss), so at 3 pF the pad never swings fully.
     - critical
     - A divider of kit flip-flops sits between the ring and the kit buffers that drive the pad. Every output bench carries a stated load, the pad cell (about 0.26 pF) plus 5 pF, and the path to the pad is simulated at each corner.
     - not built yet (plan:review:reference_ring_divider)
   * - S5. A metal-only trace from the bond pad reaches nothing
     - IOPadIn passes through an rppd resistor and an inverter, IOPadOut16mA through a level shifter and a driver, and IOPadAnalog's padres through an rppd resistor. A trace from the bond pad therefore reaches no port, and the check either fails a correct die or skips the signal pads.
     - serious
     - Each trace starts at the pad cell's core-side pin (pad for IOPadAnalog, p2c for IOPadIn, c2p for IOPadOut16mA, and the supply pins of the supply pads).
     - not built yet (plan:review:die_connectivity)
   * - T1. The structures' lock fails every local run until a configuration adopts it
     - Once structures.limits.toml is in the shared lock, every local ``signoff run`` (mt-central, mt) fails its lock check until the project holds an equal copy, and the gate stops ``make test``. CI shows N/A, because it has no shared lock. Once signoff/structures.toml includes the file, its ring rows fail at once for want of benches.
     - serious
     - The arrays' change copies the file unchanged, includes it from signoff/structures.toml and lists each row not built yet as structures:spec:ROW. The reference ring's stretch row is not in the lock, because a stretch row with no bench cannot stand as a pending row.
     - signoff/structures.limits.toml is the locked file unchanged and signoff/structures.toml includes it. ``signoff lock`` in the working tree ends LOCK PASS (0 of 2 locked files missing or changed), and ``signoff run signoff/structures.toml`` in CI ends SIGNOFF OPEN only on the nine structures:spec rows of the rings in signoff/pending, while the lock check of every configuration passes locally.
   * - T2. The strip model and the finite differences still modelled different regions
     - A flipped tap row keeps about 0.95 um of P region behind the ptap1 and 1.76 um of NWell behind the ntap1. A strip that ends at the tie line reads R 5 to 10 % high (P) and 6 to 13.5 % high (NWell) against the drawn band, so the listed misses would measure the region left out and not the methods.
     - serious
     - The strip takes the drawn band with interior contacts at their drawn places, the plain-rectangle case has a set-back contact, and the finite differences stop after two halvings under 1 % and extrapolate.
     - not built yet (plan:part:estimator)
   * - T3. The ring bench could not read its wire capacitance and would count the cells' wiring twice
     - ``bench`` is no key of an analog ``[[cell]]``, and a deck's post script gets no extracted netlist. The Liberty already holds each cell's own wiring, so a net's whole extracted capacitance counts it twice (about 0.5 fF twice is about 2.5 ps, 3.6 % of a 70 ps mt_inv_1 stage, against a 5 % limit).
     - serious
     - Each ring's bench is a ``command`` bench with ``cell``, which receives $SIGNOFF_NETLIST. A stage's wire capacitance is the net's total less what the two cells' extracted netlists hold on those pins, and a test works one net by hand.
     - not built yet (plan:part:rings)
   * - T4. The fallback for a missed ring broke the library's sign-off
     - Changing the characterisation's waveform in signoff/mt.toml alone leaves mt-central's arcs simulated with the straight ramp against the new tables, about 5.5 % apart against a 5 % limit.
     - serious
     - The rings' work does not change the characteriser. A miss stays pending with both terms, and a change of both terms is a change of its own, made to both library configurations.
     - not built yet (plan:review:ring_prediction_terms)
   * - T5. The structures' budget could not hold the runs that the lock requires
     - Pad swing rows at every corner mean twelve extracted ring runs with pad chains, about 56 core-minutes with a longest run of about 11 minutes (mt_inv_8, slow), against 25 core-minutes and 8 minutes planned, and the plan's total came to 141 core-minutes, 71 minutes on 2 cores.
     - serious
     - The budget table was redone from the measured stages, giving the structures 60 core-minutes and 12 minutes. The stage count is chosen from one measured mt_inv_8 run at the slow corner with its pad chain, a larger time step is allowed only where one comparison moves the frequency by less than 0.5 %, and each ring bench sets ``minutes``.
     - not built yet (plan:part:rings)
   * - U1. The moved-tap fault on the routed block is out of the distance check's reach
     - The block is tapped in staggered columns 19.2 um apart, so its worst diffusion lies about 9.7 um from a tap. Moving one tap a site leaves it at about 9.8 um against a limit of 19.024 um, and the QA check passes the faulted block. block/check_rows.py does catch it ("taps too far apart").
     - serious
     - A second entry moves one tap column of the at-limit case a site, and the QA check must catch it. The block's entry stays as a listed miss, with the row check's entry catching the same patch (V1).
     - The ``[[fault]]`` tap_one_site_far_case in signoff/mt.toml plants tests/faults/tap_qa_case_one_site_far.patch and runs ``make tap-qa-case CASE=at_limit``, which flags NMOS 19.233 um and PMOS 19.264 um against 19.024 um. tap_one_site_far (``make tap-qa`` on the faulted block) is not caught and stands in signoff/pending as mt:faults:tap_one_site_far, and tap_one_site_far_rows catches the same patch. doc/tap_qa.md, section Faults, gives the figures.
   * - U2. The kit's filler would short the wells the estimator models
     - The kit's filler places 3.4 um Activ squares about 5 um apart (about 46 % cover) wherever nothing keeps it out. In an array's aprons those are N+ islands that shunt the sheet that the strip model and the finite differences take from the unfilled GDS.
     - critical
     - Each array draws Activ.nofill and GatPoly.nofill over its outline, and a test shows that the filled die has no fill inside an array.
     - not built yet. The arrays draw no nofill layer today, and the die's fill is not built (plan:review:arrays_nofill).
   * - U3. The connectivity check traced IOPadAnalog from its bond-pad net
     - Tracing every IOPadAnalog from ``pad`` puts a ring's enable on the unprotected net, ahead of the kit's secondary protection, and the check would pass a die whose enables bypass it.
     - serious
     - structures/die.toml names each pad's core pin: padres for an IOPadAnalog that feeds a gate, pad for supplies, outputs and injection, p2c for IOPadIn, c2p for IOPadOut16mA, and the supply pins of the supply pads.
     - not built yet (plan:review:die_connectivity)
   * - U4. The die-level enable benches had two homes and no netlist to run on
     - The plan put one enable bench in signoff/structures.toml and the die's own benches in signoff/die.toml, while the die's netlist is written from its description and carries no extracted wires, and the kit's CDL reads its rppd lines as ideal elements.
     - serious
     - Each ring's bench joins the kit's SPICE netlist of its pads to the ring's extracted netlist (enable through IOPadAnalog's padres, output through its pad into 5 pF). Where the kit's pad netlist does not finish in ngspice-45, the output is loaded by a stated stand-in of the pad, checked against the kit's netlist at the fast corner. The die's sign-off simulates nothing.
     - not built yet (plan:review:ring_enable)
   * - U5. The budget could not hold the structures and the die
     - Twelve ring runs take about 56 core-minutes, the reference ring with its divider and output pad about 12, and the die was unmeasured, against 60 core-minutes for the structures and 100 in all.
     - serious
     - The budget is cut only by measured methods, such as a larger time step shown to move a frequency by less than 0.5 %, and never by dropping a corner, a ring or a row. The die's row is set from the frame's first whole ``signoff run``.
     - not yet run. The rings (plan:part:rings), the reference ring (plan:part:reference_ring) and the die (plan:part:die) will each time their runs.
   * - V1. The own-row distance does not catch the moved tap in the routed block
     - With the patch, row 12 is tapped at 28.80 and 67.68 um. A PMOS passes 19.024 um from both ties only inside x = 48.48 to 48.96 um, one site. The placer put an mt_inv_8 there whose PMOS starts at 49.15 um, 18.835 um from its own row's ties, so nothing is flagged.
     - serious
     - The own-row measure is dropped. The block's QA entry stays a listed miss with its figures, the row check's entry catches the patch, and the at-limit entry is the QA check's case.
     - As U1. qa/tap_distance.py keeps its one measure against every tie of the well.
   * - V2. An own-row measure would merge the NMOS and PMOS failing cases
     - Measured against its own row only, nmos_far flags NMOS 19.233 and PMOS 19.264 um, and pmos_far the same. A tap cell moves both ties together, and a PMOS-only failure would need a gap between 18.990 and 19.021 um, which no site step (0.24 um) reaches.
     - serious
     - As V1. The QA check keeps its one measure against every tie, as the kit's rules count, and the cases stay as they are.
     - tests/test_qa_tap_distance.py runs nmos_far and pmos_far with their different worst figures (19.233 against 18.851 um, and 18.782 against 19.263 um), and the at-limit fault flags both wells of its one row (U1).
   * - V3. The budget did not fit 60 minutes on 2 cores
     - Stages run one after another, and pytest and the block flow keep about one core busy. Summing the larger of core-minutes over busy cores and the longest run gives about 63 minutes on 2 cores.
     - serious
     - pytest runs a worker a core (pytest-xdist, each test in its own run folder), and the die's ``signoff run`` starts beside the structures' run.
     - The library's pytest stage runs ``make pytest``, a worker a core, with each test in a run folder of its own. On a built tree it took 108.1 s at 44be3b3 (one process) and 38.5 s at f4b0a5e on eight cores, and 111.3 s and 106.5 s under ``taskset -c 0,1``. The suite grew in between from 741 to 894 tests, with nine FO4 chains in place of one, and run in one process it now takes 204.8 s. The die's run beside the structures' is not built yet (plan:part:die).
   * - V4. The stated 5 pF is beyond IOPadOut16mA's rating
     - The kit's IO Liberty rates the pad pin to 4.21 pF (typical), 2.10 pF (slow) and 6.50 pF (fast). At slow into 5.26 pF it rises in 2.17 ns (10 to 90 %) with 3.45 ns of delay, so the pad must stay under about 200 MHz, while a 21-stage loop at 44 ps a stage runs at 541 MHz.
     - serious
     - The bench and not the Liberty judges the pad, and the stated load is kept, because a lighter one would ease the row. The division is derived from every corner's transition. It is at least eight for 21 stages, because with four the pad swings only 89.5 % of iovdd at the fast corner.
     - not built yet (plan:review:reference_ring_divider)
