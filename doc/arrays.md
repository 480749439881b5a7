# Latch-up arrays

The die carries four latch-up arrays in the geometry of the latch-up thesis (chapter 6, section 6.2). The well contacts are dots spaced Xp apart on a line h = 15 um from the well edge, the MOS diffusions lie between that line and the edge, and the trigger current is injected at the well edge, midway between two contact columns. The arrays differ only in Xp: 9.6, 19.2, 38.4 and 76.8 um (20, 40, 80 and 160 sites).

Our row cells are 4.62 um tall, so the contact lines cannot sit in the inverter row itself. Each array stacks rows of the template's site and bare aprons between them, from the bottom up:

| part | height (um) | holds |
|---|---|---|
| tap row, flipped | 4.62 | mt_tap every Xp and mt_fill_1 between; its ptap1 line faces the P apron above and its ntap1 line the N apron below |
| P apron | 12.55 | bare substrate |
| inverter row | 4.62 | an mt_inv_4 chain headed by mt_tielo, and one mt_inj every Xp, midway between the tap columns |
| N apron | 11.56 | NWell |
| tap row, flipped | 4.62 | as the first |

The stack repeats from the P apron, and each array has two inverter rows and ends on a tap row. An array is four periods wide, with a tap column at each end, so it holds five tap columns and four mt_inj in each inverter row.

h is measured from the centre line of the contacts. The P apron puts the ptap1 centres of the tap row below 15 um under the inverter row's NWell edge, and the N apron puts the ntap1 centres of the tap row above 15 um over it. pcells/arrays.py takes the contacts' places from the drawn mt_tap, so the aprons follow the tap cell if it changes. The NMOS of an inverter row then lie between the ptap1 line and the well edge, and the PMOS between the edge and the ntap1 line, as in the thesis.

![One period of mt_lu_xp38p4, the whole stack high](arrays_period.png)

The picture shows the first period of mt_lu_xp38p4 (left tap column to the next), rendered from its GDS by views/array_picture.py with the kit's layer colours. The VSS bus is the wide strap on the left.

## Injection cell

mt_inj is an array cell, not a library cell. It is two sites wide and holds a ptap1 terminal in the NMOS band and an ntap1 terminal in the PMOS band, each 0.42 by 0.64 um like the ties of mt_tap. Each terminal sits as near the NWell edge as the thick-oxide rules allow: the ptap1 ends NW.f1 (0.62 um) below the edge and the ntap1 starts NW.e1 (0.62 um) above it, so the terminals take the same bands as the devices. Stacked Via1 and Via2 lift each terminal to Metal3, where the INJ_P and INJ_N buses run along the inverter row.

## Wiring and ports

| port | layer | where |
|---|---|---|
| VSS | Metal2 | bus on the left side, joined to every VSS rail |
| VDD | Metal2 | bus on the right side, joined to every VDD rail |
| INJ_P | Metal2 | collector right of the VDD bus, joined to the ptap1 terminals by a Metal3 bus along each inverter row |
| INJ_N | Metal2 | collector right of INJ_P, joined to the ntap1 terminals by a Metal3 bus along each inverter row |

Metal2 straps join the inverter row's rails to the tap rows' rails across each apron at every tap column. The chain runs on Metal2 along the inverter row, one wire from each output to the next inverter's input on the Metal1 track at 1.68 um, passing over any mt_inj and fill in between. The last inverter's output is left open. `make arrays` prints each array's size, buses included, and its inverters, here at commit 02467fe:

| array | Xp (um) | size (um) | mt_inv_4 | left out |
|---|---|---|---|---|
| mt_lu_xp9p6 | 9.6 | 47.36 by 71.82 | 8 | 0 |
| mt_lu_xp19p2 | 19.2 | 85.76 by 71.82 | 24 | 0 |
| mt_lu_xp38p4 | 38.4 | 162.56 by 71.82 | 56 | 0 |
| mt_lu_xp76p8 | 76.8 | 316.16 by 71.82 | 90 | 30 |

The inverters are packed as densely as the gaps between the fixed cells allow, each gap's group centred in it, so at 9.6 um an inverter row holds only four mt_inv_4.

## Injection terminals are ties

INJ_P and INJ_N are held at VSS and VDD except while a trigger current is injected, and the layout rules' LU.a and LU.b count any contacted pSD Activ in the substrate and any contacted N+ Activ in NWell as a tie, whatever it connects to. We count the terminals as ties too, both for the rules and electrically. This holds only while the tester keeps INJ_P at VSS and INJ_N at VDD outside an injection, and a measurement that leaves them floating must not be taken as a test of these layouts.

The substrate joins INJ_P to VSS and the NWell joins INJ_N to VDD, so extraction gives one net for each pair. Each array's schematic therefore draws every terminal as a ptap1 to the substrate node or an ntap1 to the VDD node, and LVS cannot tell the INJ_P pad from the VSS pad or the INJ_N pad from the VDD pad. The die's metal-only connectivity check is planned to cover those wires.

## Distance to the nearest tie

With supply ties only, a diffusion midway between two tap columns lies sqrt((Xp/2 - 0.21)^2 + 14.06^2) um from the nearest one, which passes 20 um above an Xp of about 28.9 um. The terminals bring every diffusion at 9.6, 19.2 and 38.4 um within 20 um. At 76.8 um two bands of each period, between a tap column and the terminal, would lie up to 21.592 um from both, measured from any portion in a straight line as the rules read. The PCell computes the farthest point of each inverter's diffusions from its own drawn ties and terminals and places ten mt_fill_1 instead of any mt_inv_4 with a point beyond 20 um. At 76.8 um it leaves out 15 inverters of each row, two on each side of every terminal but the right side of the last, where the packing puts only one inverter across the band, and none at the other pitches.

`make array-qa` runs qa/array_distance.py on the four GDS files. It uses the tap-distance check's geometry (doc/tap_qa.md), with the ptap1 and ntap1 of both mt_tap and mt_inj as ties and the limit of LU.a and LU.b, 20 um. In the CI runs of commit 02467fe it reported:

| array | worst NMOS (um) | worst PMOS (um) |
|---|---|---|
| mt_lu_xp9p6 | 4.807 | 4.924 |
| mt_lu_xp19p2 | 9.604 | 9.663 |
| mt_lu_xp38p4 | 14.653 | 14.653 |
| mt_lu_xp76p8 | 19.423 | 19.423 |

At 38.4 um the worst NMOS point lies as far from the terminal as from the ptap1 of the tap column: with 18.78 um between the near edges of tie and terminal and 14.06 um between the ptap1's top and the NMOS band's top, sqrt(14.06^2 + u^2) = 18.78 - u gives u = 4.127 um and 14.653 um, which tests/test_qa_array_distance.py holds.

The kit's deck is lenient here. Its LU.b passes a diffusion polygon when any part of it is in reach, and its LU.a measures max(|dx|, |dy|). With every inverter kept at 76.8 um (the fault array_keeps_every_cell, planted in a copy of commit 4068a7e), `signoff run --only drc` on mt_lu_xp76p8 still found no violation in either deck, while qa/array_distance.py found 60 diffusions beyond 20 um, the farthest 21.592 um from every tie. The faults check of `signoff run signoff/structures.toml` plants that patch and expects our check to catch it.

tests/test_arrays.py reads the drawn polygons of each array, flattened, and holds them to the description: every NMOS between its ptap1 line and the well edge and every PMOS between the edge and its ntap1 line, with the line and edge h apart within one grid step, five tap columns Xp apart, each terminal Xp/2 from a column and NW.f1 or NW.e1 from the edge, and every diffusion inside the union of 20 um circles round the ties of its well. That last test uses a different method from the PCell and qa/array_distance.py. Each circle is a 256-sided polygon drawn inside it, and a second test draws the polygon round the circle to show that every inverter the PCell left out would have a point outside all of them.

## Sign-off

signoff/structures.toml lists the four arrays, with layouts in build/structures (`make arrays`) and schematics in structures/, which pcells/arrays.py writes from the same description and `make array-views` copies there. signoff's drc, lvs and pex pass on all four, and its rebuilt check holds the committed schematics equal to the ones just written. Neither the kit's LU.a nor its LU.b fires on any of them, so signoff/pending holds no latch-up row.

## How this differs from the thesis

- The thesis's structures are standard cells in a P-well process with 1.8 um square well contacts, 2 um between the diffusions and the well edge (S_n and S_p) and Xp of 19.2, 38.4 and 76.8 um. Ours stand in SG13G2's p-type substrate with an NWell, with ties of 0.42 by 0.64 um and 0.62 um between the diffusions and the edge. 9.6 um stretches the range of Xp to 8 to 1.
- The contact lines lie in separate tap rows, with the aprons between them and the inverter row, because our rows are 4.62 um tall.
- At 76.8 um up to four inverters of each period are left out, all far from the terminal, so the path from the terminal to the taps and the sources nearest the terminal are as in the thesis.
- The terminals are ties to the layout rules and to LVS, as described above.
