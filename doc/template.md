# Row template

Every meter-taps row cell is drawn on one template, so that any two cells abut in any flip and a row needs nothing at its ends. The values below live in pcells/template.py, which reads every rule value from the kit's rule table (sg13g2_tech_default.json) and the track pitches from the kit's technology LEF. Coordinates are in um from the cell's lower left corner, with the VSS rail's centre line at y = 0.

## Site and tracks

| item | value | reason |
|---|---|---|
| site | `mt_site`, CLASS CORE, SYMMETRY Y | our own site, apart from the kit's CoreSite, in lef/mt_site.lef |
| site width | 0.48 | the kit's Metal2 pitch, so every site edge lies on a Metal2 track |
| row height | 4.62 (11 Metal1 tracks of 0.42) | the smallest whole number of tracks that holds a 0.90 um NMOS and a 1.74 um PMOS with the 0.62 um NWell rules of thick-oxide diffusion |
| Metal1 tracks | horizontal, pitch 0.42, offset 0 from the row origin | the kit's technology LEF, and each rail then sits on a track |
| Metal2 tracks | vertical, pitch 0.48, offset 0 from the row origin | the same pitch as the site, from a core origin on the grid |
| rails | Metal1, 0.30 wide, centred on y = 0 (VSS) and y = 4.62 (VDD), across the whole width | rails merge when rows flip, and at 0.30 a rail is not a wide line for M1.e |
| pin layer | Metal1 | every signal pin is a Metal1 strip that Metal2 tracks cross where a Via1 fits |

A Via1 pad on a Metal1 pin needs 0.21 um across the track (V1.a plus twice V1.c) and 0.29 um along it (the V1.c1 endcaps), so every signal pin is 0.22 um wide, centred on a Metal2 track, and runs over at least two Metal1 tracks.

## Vertical bands

| item | y | reason |
|---|---|---|
| NMOS diffusion | 0.34 to 1.24 | 0.34 from the outline keeps the gate TGO.c inside the thick oxide and the poly endcap half of Gat.b from the mirrored row |
| NWell and pSD edge | 1.86 | NW.d1 (0.62) above the NMOS, and more than pSD.j1 (0.40) from its gate |
| PMOS diffusion | 2.48 to 4.22 | NW.c1 (0.62) inside the NWell, and pSD.i1 (0.40) below the cell's top so that pSD can stop at the outline |
| NWell top | 4.97 (0.35 above the outline) | NW.c1 above the PMOS and NW.e1 around mt_tap's NWell tie; it merges with the flipped row above |
| NWell sides | 0.35 beyond the outline | a row ends cleanly, with NW.c1 kept for the last cell's PMOS and NW.e1 for an end tap |
| pSD band | 1.86 to 4.62, full width | implants merge at every junction, with no notch |
| ThickGateOx | the cell outline exactly | no TGO.e spacing appears at a junction, and TGO.a and TGO.c hold at a row end because no diffusion lies within 0.27 and no gate within 0.34 of a side |

nSD (7/0) is not drawn. N+ diffusion is Activ outside pSD, as in the kit's own cells, and the kit's LVS deck drops a transistor that nSD covers.

The kit's DigiBnd layer would relax NW.c1, NW.d1, NW.e1 and NW.f1 for thick oxide, but we don't draw it. The cells then pass the analog rule set, which also holds on the die, where the test arrays sit outside any digital area.

## Devices

| device | gate length | width in one finger |
|---|---|---|
| sg13_hv_nmos | 0.60 | up to 0.90 |
| sg13_hv_pmos | 0.50 | up to 1.74 |

The SG13G2 Process Specification (sections 2.4 and 2.5) rates the thick-oxide devices for 3.3 V at these lengths, which are longer than the 0.45 and 0.40 um minimums of Gat.a3 and Gat.a4. The PMOS gate is centred between the same contact columns as the NMOS gate, so the two devices share their source and drain columns and a finger is 0.98 um of diffusion pitch. Gates are contacted in the gap between the devices, at y = 1.68.

Stronger cells add fingers that share diffusion. Sources and drains alternate along one row of contact columns every 0.98 um, and the gates between them are joined by a poly bar in the gap between the devices. In the inverters of two or more fingers the bar and the input pin lie on the Metal1 track at y = 1.68, and the drains are joined by a Metal1 bar on the track at y = 2.10. The input pin runs between the two middle drain straps, so in mt_inv_8 the outer straps pass it on either side and cross only the poly bar. mt_inv_2 has a single drain strap, and its input pin lies beside it, on the first side that holds two Metal2 tracks (the left one). A gate contact too near an end of the pin for the Metal1 endcap is moved in along the poly bar, as the right one of mt_inv_8 is by 10 nm.

mt_buf_4 has its input finger at the left, sharing its source column with the output stage. The internal net runs on the track at y = 2.10 to a poly bar over the output gates, and the output drains are joined at y = 1.68. That bar comes down to the NWell edge, because a gap of less than Gat.b would otherwise be left above the NMOS gates. mt_buf_8 has two input fingers around one drain strap, so that the output stage stays four times the input stage. Their gates are joined by a second poly bar at y = 1.68 that passes under that strap, and the input pin lies right of it. Each drain strap is widened over its nearest Metal2 track so that a Via1 fits on it.

The clock buffers are mt_buf_4 and mt_buf_8 with every NMOS narrowed to 0.77 um. The narrower diffusion keeps the band's bottom edge at y = 0.34 and loses its top, and each column holds as many contacts as still fit. We chose the width by simulating the clock-buffer bench (each buffer driven by one of its own kind and loading four) at 0.70, 0.75, 0.77, 0.78 and 0.80 um and taking the one with the smallest difference between rise and fall delay at the typical corner.

The tie cells use one finger on the same columns as mt_inv_1. One device is diode-connected on an internal net n that also drives the common gate: in mt_tiehi the NMOS holds n near VSS and the PMOS pulls HI to VDD, and in mt_tielo the PMOS holds n near VDD and the NMOS pulls LO to VSS. The gate contact lies on the track next to the diode (y = 1.68 in mt_tiehi, 2.10 in mt_tielo), so that the output strap can reach into the gap between the devices and be crossed by three or more Metal1 tracks. n is not a pin, and its Metal1 is written to the LEF as OBS.

## Taps

Logic cells hold no tap. mt_tap is two sites wide and holds one ptap1 (pSD Activ, 0.42 by 0.64, at y = 0.27) above the VSS rail and one ntap1 (Activ without pSD, 0.42 by 0.64, from y = 3.62 to 4.26) under the VDD rail, each joined to its rail by Metal1. In mt_tap the pSD band stops 0.05 below the NWell tie, and a strip of pSD of the minimum width (pSD.a, 0.31) runs above the tie along the top edge. The tie sits that much lower to make room for it. Without the strip, two taps placed corner to corner in abutting rows would leave the pSD of their neighbours touching at a single point, which signoff's abutment check found (pSD.a and pSD.b) once the library grew to thirteen cells.

LU.a and LU.b allow at most 20 um from any diffusion to a tie of its well. A block is therefore tapped with mt_tap at a pitch of at most 38.4 um (80 sites). The farthest point of a row tapped at that pitch, midway between two columns at the lower edge of the PMOS band, then lies 19.024 um from an ntap1, and qa/tap_distance.py holds a placed layout to that distance. doc/tap_qa.md gives the derivation.
