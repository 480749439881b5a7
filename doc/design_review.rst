Second review of the plan
=========================

Five cases came from a second reading of the plan and the SG13G2 Process Specification. Nothing was simulated for them. Every part that they concern is not built yet, so each case is written here as a rule for that part and stands as a ``plan:review:`` row in signoff/pending until the part is built and the case is run. The first review (R1 to R8) and what answers it are in doc/review.md.

.. list-table::
   :header-rows: 1
   :widths: 25 55 20

   * - Case
     - Rule for the part
     - State
   * - 1. The arrays inject on the far side of the taps, away from the transistors
     - The NMOS sources and the P-side injection terminal lie between the VSS tap line and the well edge, with h = 15 um from tap line to well edge. The N side mirrors this. The estimator takes R at the sources, not at the terminal.
     - not built yet (plan:review:arrays_injection_side)
   * - 2. The 1.2 V reference ring has no working path to a pad
     - The reference ring is buffered by the kit's 1.2 V cells into a kit digital output pad, which shifts the level to 3.3 V. That path is simulated up to the pad at each corner.
     - not built yet (plan:review:reference_ring_pad)
   * - 3. An array at Xp = 76.8 um breaks LU.a and LU.b by design, so no release could be cut
     - The arrays are built at Xp = 9.6, 19.2 and 38.4 um (20, 40 and 80 sites). This keeps the 4 to 1 range while every diffusion stays within 20 um of a tie, so the die's DRC can be clean.
     - not built yet (plan:review:array_pitches)
   * - 4. A ring without an enable can start in a higher mode on silicon
     - One inverter of each ring is replaced by a NAND2 whose enable has a pad. The bench holds the enable low until the ring has settled and then releases it, and the frequency prediction includes the NAND2.
     - not built yet (plan:review:ring_enable)
   * - 5. Die LVS passes with ground or injection pads swapped or left open
     - The die gets a connectivity check on metals and vias only, with wells, substrate and taps left out. It compares the ports connected to each pad with the structural description, and its tests plant one swap and one open.
     - not built yet (plan:review:die_connectivity)
