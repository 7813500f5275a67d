# Stage 1 layout notes

Stage 1 is drawn as its two leaf cells, ota_fc and stage1_feedback, so the loop-gain bench can still open the loop between them and the sensor's replica can place the same OTA. The parent subcircuit stage1 (ip/stage1.spice) is not drawn. Both cells come from one script, layout/stage1.py, run by `make layout`, which writes build/gds/ota_fc.gds and build/gds/stage1_feedback.gds. `make layout-plot` draws doc/plots/stage1_layout.png (the feedback cell above, the OTA below).

## How the cells are drawn

Every device is a kit PCell (sg13_lv_nmos, sg13_lv_pmos, cap_cmim). layout/pcell.py is run by KLayout in batch, once for each size, and the result is kept under build/gds/pcells, so a rebuild only calls KLayout for sizes it has not seen. The PCells' own texts are dropped, because Magic would take them as net names. Everything else is drawn by the script with gdstk:

- Each MOS gets its gate fingers joined by a poly bar above the channel, with contacts and a Metal2 gate bus, and its sources and drains taken down on Metal1 to two Metal2 buses below it (even stripes to the source bus, odd ones to the drain bus).
- Devices stand in rows. A PMOS row is split into one n-well for each well net, each with its own n+ tie above the devices. An NMOS row has a p+ substrate tie above it, within the 20 um of LU.b.
- Between the rows runs a channel of horizontal Metal4 tracks, one a net. Each bus reaches its track through one Metal3 riser. Risers keep 0.8 um apart wherever they overlap in height, and the narrowest buses pick their place first.
- Ports are labelled on Metal4 at the end of their track (TopMetal2 for `in`).

The OTA's sizes are a table in the script (OTA), copied from ip/ota_fc.spice, so a new sizing only needs that table edited. The script stops when the table and the netlist differ. Long devices can be split into parallel parts (OTA_PARTS), which LVS merges again. The pseudo-resistor's sizes are read from ip/pseudores.spice, and its placement (which devices share a well) is in the script. The number of explicit load units is read from ip/stage1_feedback.spice (rows of 22, stacked towards the array), and the script stops unless that file holds the 400 and 4 units that the array is drawn for. Every MOS is checked against the PCell's limit on finger width (0.15 um, and a multiple of 10 nm under 0.3 um).

The summing node's DC path is drawn from its netlist. When ip/stage1_feedback.spice instantiates stage1_dcpath, the script reads ip/stage1_dcpath.spice, flattens the subcircuits that file defines and draws the result below the pseudo-resistor: one block with the servo's MOS, one pseudo-resistor block for each pseudores instance, and the cmim units of each capacitor (grouped by size and plates) in blocks right of the array. Each block has its own channel, and a net shared between blocks goes through one Metal3 riser across their tracks. Without that instance nothing is drawn there.

## stage1_feedback

The array is 22 x 22 units of 1 pF (cap_cmim 25.8 x 25.8 um) on a 28 um pitch. The four C2 units are the 2 x 2 block at its centre, so their centroid is the array's. The outer ring holds the dummies. Because 404 units do not fit in the 20 x 20 inner units, the four corner units of the ring are C1 and the ring keeps 80 dummies.

| Layer | Net | Use |
|---|---|---|
| Metal5 (bottom plates) | sum | one sheet under the inner 20 x 20 units; the corner units join it on Metal4 |
| Metal5 (bottom plates) | vss | a strip under each side of the ring, the sides joined on Metal4 under the corners |
| TopMetal1 (top plates) | in | C1 straps at every mid-edge between two C1 units, a mesh |
| TopMetal1 (top plates) | out | C2 straps inside the centre block |
| TopMetal1 (top plates) | vss | dummy straps along each side, tied to the side's Metal5 by a TopVia1 in every gap |
| TopMetal2 | out | trunk from the C2 block down to the load row, over the in straps of column 11 |
| TopMetal2 | in | stub from row 20 up out of the array, and one jumper to each corner unit |

Below the array are the explicit load (22 units of 250 fF in a row, top plates to out on TopMetal1, bottom plates a vss sheet on Metal5), then the pseudo-resistor's PMOS in seven n-wells (vdd, mid1, top2, low2, ref, sum, out), the channel and the NMOS row. The dummies have both plates on vss, so LVS drops them. The sum track is the channel's lowest, beside vss, and out is its highest.

The DC path (stage1_dcpath of stage1 commit 304ac8a) comes next down: the servo block (amplifier, sink and source diode, seven MOS in three n-wells and one NMOS row), then one block for each of its two pseudo-resistors (XRI1, XRI2). Its capacitors stand right of the array, C_in (one 1 pF unit) at the bottom and C_int (five 8 pF units of 73 um) above it.

| Port | Label |
|---|---|
| vdd, vss, vref, ibias, sum, out | Metal4, on the channel track |
| in | TopMetal2, at the top of the array |

## ota_fc

The input pair is 2 x 4 units of 10/15 um (one finger each), drawn as two rows, ABBA over BAAB, with a dummy at both ends of each row. The dummies have gate, source and drain on the tail, so LVS drops them. The pair's n-well sits on the tail and is enclosed by an n+ ring (tail) and a p+ ring (vss). The folding sinks (14/160 um, 7 fingers of 2/160 um) are split into parts of 4 and 3 fingers and interleaved on two rows (XNSL, XNSR over XNSR, XNSL), so both sinks have the same centroid height and mirrored centroids across the row. The bias devices and cascodes fill a third NMOS row (the sink diode XNB1 is 7 fingers of 2/160 um there), and every PMOS with its well on vdd shares one n-well. The 160 um sinks set the cell's width.

| Port | Label |
|---|---|
| vdd, vss, inp, inn, out, ibias | Metal4, on the channel track |

## Results

From `signoff run signoff/stage1_feedback.toml` and `signoff run signoff/ota_fc.toml` of 980d0c4's sources on the extracted netlists (C only):

| Cell | Area | Wiring | DRC | LVS | Own row | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|---|
| stage1_feedback | 575,242 um2 | 8255 fF | MIM.gR only | match | C1/C2, 99 to 101 | 99.89 | 99.92 | 99.88 |
| ota_fc | 110,627 um2 | 3393 fF | clean | match | DC gain, at least 72 dB | 74.51 | 74.37 | 73.19 |

The C1/C2 ratio comes from bench/blocks/feedback_ratio.sp (the summing node held at vref, the .ac currents at 10 kHz from in and from out), and it is 100.00 on the schematic at tt. Its op was found only by ngspice's transient fallback at reltol = 1e-4 (the servo's loop is open there, with out held). The deck now runs at the default reltol with the fallback off (`optran 1 1 1 0 0 0`), as calibrate does, and every corner's op is found by gmin or source stepping; slow_cold moved from 99.89 to 99.92 (`signoff run signoff/stage1_feedback.toml` of the commit that made the change). Each unit's MIM edge adds about 4 fF to its bottom plate in the extraction, which scales C1 and C2 alike (1.70 pF and 17 fF). Before the DC path was drawn the cell measured 418,938 um2 and gave 99.97 to 99.98. The DC gain comes from bench/blocks/ota_gain.sp, with the loop closed through a buffered 1 GOhm and 1 F low-pass so nothing loads the output, 120 nA into ibias and 10 pF on out.

The planted fault tests/faults/layout_c1.patch gives the C1 unit beside the C2 block (column 12, row 10) the C2 role, so its top plate is strapped to out. LVS catches it as 399 units of C1 and 5 of C2.

## The drawn cells in the channel

We ran calibrate at tt (`signoff sim`, one run) on a copy of signoff/alacortexamp.toml that adds the two layout keys, with the frozen netlists of both cells and the bias and sensor files of this branch (the calibration ladder is not retuned here, so fH sits near 170 Hz on the schematic too).

| Netlists | Operating point | gain_db | fh_hz | noise_uvrms | stage2_drop_mv |
|---|---|---|---|---|---|
| both schematic | converges | 46.363 | 173.23 | 5.820 | 12.56 |
| stage1_feedback drawn | converges | 46.358 | 169.74 | 5.841 | 12.56 |
| ota_fc drawn (Magic's netlist) | gmin and source stepping fail, transient fallback | no fH | | | |
| both drawn | gmin and source stepping fail, transient fallback | 46.358 | 169.68 | 89131 | -115.35 |
| ota_fc drawn, its netlist with pre_layout=1 | converges | 46.362 | 173.17 | 5.816 | 12.56 |

At the same code (3) the drawn feedback cell gives 2.0% less fH than its schematic. We have not split that shift by cause. Magic's netlist gives every MOS pre_layout=0, the kit's switch for extracted devices, which shortens the modelled gate overlap (lov, dlq) and with it the overlap tunnelling current. With it the channel's operating point after calibration (sensor off) is not found, although stage 1 alone converges and gives the schematic's noise (5.43 against 5.42 uV rms, stage 1 closed loop at tt). An ota_fc alone also converges with either setting, biased at 120 nA or switched off with floating inputs as the sensor's replica is after calibration. In the channel, the transient fallback with pre_layout=0 ends in another state: stage 1's summing node at 12 mV against 0.599 V, the DC path's servo railed (its pseudo-resistor gate at 1.02 V against 0.61 V) and the sensor's latch flipped (an .op at code 3 from calibrate's deck, both runs with the drawn ota_fc netlist, pre_layout 0 and 1). With `.nodeset v(xchannel.xstage1.sum)={vdd/2}` added to that deck, the same .op with both drawn cells (Magic's netlists) converges without the fallback and puts the summing node at 0.5988 V, as with pre_layout=1. The benches need such a guide before the drawn OTA goes into them. Both drawn cells are now in every bench without a nodeset. A nodeset holds only for the first step of gmin stepping, and what made their operating points fail is the gmin path itself (doc/notes/stage1.md, section Gmin path on the mismatch samples).

## DRC and LVS failures met

- V1.a (Via1 width). Via centres computed from finger positions fell between grid points, and snapping each edge apart made some cuts 0.185 or 0.195 um wide. The centre is now snapped first, and the edges are placed from it.
- M1.b (Metal1 space) between two NMOS rows of the OTA. The rows were 6.5 um apart, but a row of 2 um fingers puts its tie 2 um higher than a row of 1 um fingers. The rows are now placed upwards, each 2.6 um above the tie of the row below.
- Cnt.d and M1.a on a test row of small sizes (L = 0.13 um, one finger), drawn with the same functions to see how they serve sizes that a new netlist may bring. The gate bar was only as wide as the finger, so its contact stuck out of the poly and its Metal1 was 0.13 um wide. The bar and its Metal1 now run 0.1 um past the outer fingers. The test row is then clean in both of the kit's decks.
- Risers. The long NMOS rows took the riser places under the input pair first, and the pair's risers found no room. Buses are now served narrowest first.
- LVS refused the schematics while they held cparasitic wire loads (ideal elements). ip/ota_fc.spice, ip/stage1_feedback.spice, ip/stage1_dcpath.spice and ip/pseudores.spice have lost their wire loads, since stage 2 now has a pseudo-resistor of its own (ip/pseudores_stage2.spice).
- C1/C2 at 99.45 to 99.55 in the first extraction. The out and sum tracks were neighbours in the channel under the pseudo-resistor, and their 0.7 um gap added about 17 fF to C2. Moving sum to the channel's edge beside vss and out to its far side gave 99.97 to 99.98.
- C1 count. The 20 x 20 inner units hold only 396 units of C1 beside C2, and LVS found 396 against 400. The corner units of the ring are now C1.
- MIM.gR, open. The kit's recommended rule allows 174,800 um2 of MIM on a whole chip. The feedback cell alone holds 353,147 um2 (484 units of 1 pF in the array, 22 of 250 fF, and 41 pF in the DC path), so its DRC cannot pass while C1 is 400 pF. C1 and C2 alone take 268,900 um2. At 1.5 fF/um2, 174,800 um2 is about 262 pF for the whole chip, dummies included.
