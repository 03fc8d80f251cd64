# Capacitor array layout

The array is drawn by layout/cdac.tcl from the kit's cap_mim_m3_1 generator, and `make layout`
writes it to build/layout/cdac.gds. Both sides sit in one block of 24 rows by 16 columns of 4 x 4 um
units at a pitch of 7.1 x 6.1 um, inside a ring of grounded dummy units. Every capacitor of
spice/cdac.spice is one generator cell, so the half units and the fractional pad take a slot each.

![cdac layout](cdac_layout.png)

The picture is drawn by `$PYTHON_EXE scripts/plot_layout.py build/layout/cdac.gds doc/cdac_layout.png --width 1200`.

## Placement

The placement table at the top of the script names the plate net of every slot. Row r, column c
and row 23 - r, column 15 - c hold the same element, so each element with two or more units has its
centroid at the centre of the array. Single units (B5, B0, T, the half units and the 1-unit trims)
are placed near the middle in mirrored pairs of two different elements, and the bridge (five units)
has two mirrored pairs and one single.

Each row carries top plates of one node only, so a row is a P row or an N row. From the middle out
the rows are:

| Rows | Content |
|---|---|
| 11, 12 | MSB units of the P side (TOPP), with one spare dummy |
| 10, 13 | P bridge units, padding, the fractional pad PADF and H (LSBP) |
| 9, 14 | N bridge units, padding, PADF and H (LSBN) |
| 8, 15 | MSB units of the N side (TOPN), with one spare dummy |
| 0 to 7, 16 to 23 | LSB bits, termination and trims, P and N rows interleaved |

The N rows around the middle are column mirrors of the P rows, so both top nodes see the same
neighbours. The large elements (B4, B3, R9_5, R9_4 and the 8-unit trims) are spread over the whole
width of two or four rows. P and N are interleaved row by row in the outer rows
(N P N P P N N P from the top). The N side has the two rows next to the ring and the P side the two
rows beside the wide gaps (below), which load the two LSB nodes about equally. The ring adds 84 dummy units, which is a full MIM border around the 384 slots.

The padding slots of each side are filled in mirrored pairs from the middle of the row outwards,
and PAD_UNITS at the top of the script sets how many. A slot left empty is drawn as a grounded
dummy. There are 25 slots a side, so PAD_UNITS can go from 0 to 25 without redrawing the plan.

## Wiring

| Layer | Use |
|---|---|
| met2 | one track a plate net under each row (up to nine, 0.48 um pitch), under the bottom plates that shield them from the top plates |
| met3 | bottom plates, and the plate collectors and VSS outside the ring, P nets on the left and N nets on the right |
| met4 | top plates joined along each row by a comb, the TOPP and TOPN verticals outside the ring, the ring's VSS mesh and two grounded shields |
| met5 | leads from the rows to the verticals, jumpers over bridges and dummies, the LSBP and LSBN verticals |

Each bottom plate drops a via2 onto its net's track, and the tracks leave the array on the side of
their row. Every MSB unit has a short met4 finger into the gap towards its side's bridge row, and a
bridge's bottom plate strip meets the finger of the B9 unit next to it. The fingers are drawn on
every MSB unit whether a bridge uses them or not, so that all MSB units see the same wiring. No TOP
net runs on met2 or met3.

Two details keep the top nodes clean. Each top-node row has 2 um more space towards its own bridge
row, which roughly halves the coupling of its top plates to that row's LSB plates (that coupling adds
to the bridge). The far side of each TOPN row is a full pitch wider and holds a grounded met4 shield,
because the next row is a P row, and any TOPN coupling to a P bottom plate counts 32 times in the
weight of that P element. The TOPP and TOPN verticals have the same length, as do the LSB verticals,
and the layout is mirrored about the plate axis at the sides.

## Extraction

The figures come from `signoff run signoff/cdac.toml -j 1 --out build/signoff/cdac_run`, run on
2026-12-22 on this layout with PAD_UNITS = 24 and PADF l = 3.77 um. Lengthening PADF to 4.49 um
changed neither figure (`signoff run signoff/cdac.toml -j 1 --out build/signoff/cdac_pad`).

| Figure | Value |
|---|---|
| cdac.area_um2 | 35165 |
| cdac.wiring_fF | 4056.7 |

The extracted netlist (build/extracted/cdac.spice, capacitance only) gives these loads on the
floating nodes, beyond the MIM capacitors themselves:

| Node | Total wiring (fF) | To its own side's plates (fF) | Other |
|---|---|---|---|
| TOPP | 116.3 | 70.6 | 17.1 to LSBP (bridge units' own wiring included), 13.5 to VSS, 14.7 to substrate |
| TOPN | 127.0 | 70.1 | 17.0 to LSBN, 25.6 to VSS, 14.2 to substrate |
| LSBP | 448.1 | 271.0 | 76.0 to VSS (the pads' own wiring included), 49.2 to substrate, 32.2 to LSBN |
| LSBN | 446.1 | 270.6 | 79.9 to VSS, 43.7 to substrate, 32.2 to LSBP |

Every unit carries about 2.2 to 2.4 fF of wiring between its own plates (the comb and the edge of
the top plate over the bottom plate), which scales all weights alike. A half unit carries about
1.25 fF, more than half of that, so H and the half-unit trims come out about 10% heavy.

## Padding

The schematic's 22 pads with PADF l = 3.565 um gave e = 3.97% on the schematic array alone. On the
extracted array the bridge picks up its share of the top-node wiring, and 24 pads with PADF
l = 3.77 um (0.945 Cu) set e back to 1/32 on the array alone. The converter's own charge sharing then
read e near 3.2%, about 0.06% above the array alone, and the trim window left MSB 8 short above. PADF
was lengthened to l = 4.49 um (about 1.1 Cu), which put the converter's e at 3.07 to 3.16% over the
three corners (trim window note). spice/cdac.spice carries the same two values. That setting was made
with the charge-sharing reference that read T 4 to 8% heavy; with the corrected reference the biases are
lower, and the trim window note gives the margins that they leave.

## Weights on the extracted array

cdac_weights was run on the extracted layout on 2026-12-22 with
`signoff sim signoff/cdac.toml cdac_weights --corner CORNER --out build/signoff/cdac_final_CORNER`,
with PADF l = 4.49 um.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| e_pct | 3.0244 | 2.9141 | 3.1496 |
| e_p_pct | 3.0068 | 2.8984 | 3.1301 |
| e_n_pct | 3.0421 | 2.93 | 3.1693 |
| needed_trim_p5_u | 0.815 | 0.799 | 0.833 |
| needed_trim_n5_u | 0.908 | 0.879 | 0.94 |
| needed_trim_p6_u | 1.789 | 1.735 | 1.851 |
| needed_trim_n6_u | 1.821 | 1.762 | 1.886 |
| needed_trim_p7_u | 3.72 | 3.591 | 3.866 |
| needed_trim_n7_u | 3.761 | 3.628 | 3.911 |
| needed_trim_p8_u | 7.54 | 7.269 | 7.848 |
| needed_trim_n8_u | 7.716 | 7.424 | 8.048 |
| needed_trim_p9_u | 15.092 | 14.549 | 15.71 |
| needed_trim_n9_u | 15.082 | 14.545 | 15.689 |
| h_p_u | 0.549 | 0.553 | 0.545 |
| h_n_u | 0.544 | 0.549 | 0.541 |
| trim_dev_pct | 1.43 | 3.39 | 0.75 |

e stays inside the 2.8 to 3.5% band at all three corners, and the two sides agree to 0.04%. The
spread over the corners (2.91 to 3.15%) is larger than the schematic's, because the fixed wiring
does not follow the MIM corners. trim_dev_pct is set by the half-unit trims, whose wiring share
moves against the MIM across the corners.
