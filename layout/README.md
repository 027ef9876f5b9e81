# Op-amp layout

The op-amp misfit_opamp and its trim DAC misfit_trimdac are drawn by layout/opamp.py with klayout.db alone, from the kit's layers. The floorplan is set by hand in that script. Every device is drawn with exactly the nf of its schematic, each finger w/nf wide, because ngspice bins a device on its finger width, and a finger width off the 5 nm grid stops the build with the device's name. The same script draws each row of fingers in its tap ring, the isolated p-wells and the MIM, and it stacks the rows with channels of metal2 tracks between them and joins the tracks of a net across channels by metal3 spines at hand-set places.

## 1. Floorplan

The rows of misfit_opamp are listed below, bottom first. Rows marked mirrored have their gates on top, so that two rows share the channel between them.

| Row | Left | Middle | Right |
|---|---|---|---|
| 1 to 3 | X7, 24 fingers each | | |
| 4 | X7, 14 fingers, then Xrs, 8 fingers, on one diffusion | | |
| 5 | Xtail 10, Xbias 2, Xtail 10 | | |
| 6 | Xcs, Xnd with Xnb | | nulling island: Xz 15, Xr3 4, Xz 15 |
| 7 to 11 | trim DAC over five rows | pair B (mirrored), pair A, Xc1 Xc2 Xca, load A, load B (mirrored) | Xcc, one MIM |
| 12 | Xcm 5, Xcp 4, Xrg 14 | | Xr1, X6 |
| 13 (mirrored) | Xnp 5, Xcp 4, Xrg 14 | | X7c |

The trim DAC fills the left of rows 7 to 11, and the pair column, the street, Xcc and the second stage stand to its right. The left parts of rows 6, 12 and 13 start 20 um in from the left edge, which keeps their tracks to the street short, while the rows of X7 and Xtail start at the edge.

Xcc stands between the nulling island below it and X6 above it. Its bottom plate (out) is joined on metal3 to the out spine at the right edge, which also carries the drains of X6 and X7c, and the sk spine beside it runs down to the rows of X7. Neither out nor cz has a wire over or beside the first stage. The outr, vdd, g, a, vnc and pd spines run in a street between the first stage and Xcc. The channel between the two rows of the input pair holds only inp and inn between vss tracks, and the pair rows above and below close it.

## 2. Matching

Every matched group below has end dummies, whose gate, source and drain are all on the body net. Where a group ends on another net, its dummy stands on a diffusion of its own, and LVS drops every dummy.

| Group | Arrangement |
|---|---|
| X1 (A), X2 (B) | fingers ABBAAB over BAABBA, common-centroid over two rows, row A shifted by 0.52 um so that the gate stubs of both rows interleave |
| X3 (A), X4 (B) | units of two fingers around a drain, AB over BA |
| Xbias, Xtail, X7, Xrs | one 8/4 um finger, Xbias in the middle of the tail row |
| Xcm, Xcp, Xrg, Xnp | one 6/2 um finger in two rows of the same order, Xcp between Xrg and Xcm or Xnp in both |
| Xz, Xr3 | 0.7/0.7 um fingers, Xz split into two halves of 15 around the four fingers of Xr3 |
| trim DAC unit sources | one common-centroid array of 2/6 um fingers, Section 4 |

## 3. Isolated p-wells

Xz has its body on cz and Xr3 has its body on a, so each stands in p-wells of its own: one for each half of Xz and one for Xr3, all over one deep n-well (64/18). An n-well ring tied to vdd straddles the edge of the deep n-well and runs between the p-wells, and it is tapped on its left and right sides. Each device keeps its own p-tap ring, which ties its p-well to its body net. The island is drawn to the rules below, taken from the KLayout deck of the PDK and from the full rules of Magic.

| Rule | Minimum | Drawn |
|---|---|---|
| n-well ring inside the deep n-well edge (nwell.6) | 1.03 um | 1.2 um |
| n-well ring outside the deep n-well edge (Magic, nwell.5a) | 0.4 um | 0.5 um |
| deep n-well to any other n-well (Magic, nwell.7) | 4.5 um | more than 20 um |
| p-tap to n-well (diff/tap.11) | 0.13 um | 0.325 um |
| n-well between two p-wells (nwell.1) | 0.84 um | 1.0 um |

## 4. Trim DAC

The 40 unit fingers of the DAC (W = 2 um, L = 6 um) form one array of five rows, each in units of two fingers around a shared drain, as given below in unit letters (4, 3, 2, 1 for the bits, R for the reference). The array is common-centroid for bits 4, 3 and 2 and for the reference units, and bit 1 stands at its centre.

| Row | Units |
|---|---|
| 5 | 4 3 3 4 |
| 4 | 4 2 R 4 |
| 3 | Xsink0, then Xref with the half-unit reference Xrefh0 and Xrefh1, then 1, then the half unit Xsinkh1 and Xsinkh0 |
| 2 | 4 R 2 4 |
| 1 | 4 3 3 4 |

The steering switches and the complement inverters stand above the right end of the array in three groups of two bits, where outl and outr come closest to the op-amp's loads. The DAC's outl, outr, vdd and vss leave it at its top edge, and its itrim, trim and cal ports are labelled over its own tracks.

## 5. Building

`make layout` runs layout/opamp.py with `$(PYTHON_EXE)` and writes build/layout/misfit_opamp.gds, with misfit_trimdac as a subcell, and build/layout/misfit_trimdac.gds alone. `make extract` runs `signoff extract` on it and then misfit/fold.py, which writes build/extracted/misfit_opamp.folded.spice with the parallel fingers of each device as one instance of their total w and nf. The plot doc/opamp_layout.png is made with `$PYTHON_EXE layout/plot.py build/layout/misfit_opamp.gds doc/opamp_layout.png 1000`.

## 6. Figures

The figures below come from a whole `signoff run signoff/opamp.toml` (signoff 1.6c), verdict SIGNOFF PASS, on the layout that `make layout` draws from the schematics as they stand, and from `make extract` on the same layout. Every figure is from the extracted layout. The first table gives the cells.

| Figure | misfit_opamp | misfit_trimdac |
|---|---|---|
| Extent | 134.40 um x 148.28 um | 65.98 um x 37.71 um |
| Area (area_um2) | 19929 um2 | 2488 um2 |
| Wiring capacitance (wiring_fF) | 1346 fF | 215 fF |
| Violations, KLayout deck and Magic full rules | 0 | 0 |
| LVS | 58 devices and 13 ports match | 34 devices and 11 ports match |
| Folded extraction | 361 fingers into 57 devices, 42 shorted dummies dropped | |

The net capacitances below are the sums of the capacitors on each net in build/extracted/misfit_opamp.spice, couplings included. The wire loads with which the schematic was tuned, taken from the earlier layout, are given beside them.

| Net | Extracted | Of which to out or cz | Tuned with (to ground, and listed couplings) |
|---|---|---|---|
| out | 88.0 fF | 39.6 fF to cz | 103 fF, 46 fF to cz, 8 fF to outl |
| outr | 69.8 fF | 11.2 fF to cz, 4.0 fF to out | 64 fF, 13 fF to cz |
| outl | 36.5 fF | none | 56 fF |
| cz | 80.1 fF | 39.6 fF to out, 11.2 fF to outr | 87 fF |
| tail | 55.0 fF | none | 66 fF |
| d1, d2 | 24.7 fF, 23.4 fF | none | 25 fF, 24 fF |
| g, a | 74.3 fF, 45.3 fF | 7.8 fF and 1.1 fF to cz | 45 fF, 49 fF |
| inn, inp | 6.4 fF, 6.5 fF | none | 18 fF, 17 fF |
| itrim | 105.7 fF | none | none |

The locked row phase_margin of the same run gives the worst extracted loop phase margin over every configuration at each corner and temperature, as listed below against its limit of 55 deg.

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 73.4 deg | 71.2 deg | 71.6 deg |
| slow_cold | 83.4 deg | 80.4 deg | 79.6 deg |
| fast_hot | 65.4 deg | 64.6 deg | 65.6 deg |

The planted fault tests/faults/opamp_dac_crossed.patch crosses the DAC's outl and outr pads, and LVS caught it in the same run.
