# Op-amp layout

The op-amp misfit_opamp and its trim DAC misfit_trimdac are drawn by the scripts in this folder with klayout.db alone. Every device size is read from ip/misfit_opamp.spice and ip/misfit_trimdac.spice each time the layout is built, so a resized device is redrawn without an edit.

## 1. Structure

A cell is built of rows of devices, bottom first. Each transistor is split into fingers of equal width that add up to its schematic width exactly, and neighbouring fingers that share a net share their diffusion. Every diffusion sits in its own tap ring, which is open below, and no finger is wider than 10 um, so that the ring meets the latch-up rule LU.2. Gates leave downwards on met1, while sources, drains and taps leave upwards. They meet on met2 tracks in the channel between two rows, and a net that reaches several channels is joined by one met3 spine. The end dummies have their gate, source and drain on one net, so that LVS drops them.

The rows of misfit_opamp are listed below, bottom first.

| Row | Devices | Arrangement |
|---|---|---|
| sink_a, sink_b | X7 | half of the fingers in each row, dummies at both ends |
| mirror | Xtail (T), Xbias (B), Xcs, Xrs | TTTTBTTTT in units of two fingers, dummies at both ends, then one diffusion each |
| pair_a, pair_b | X1 (A), X2 (B) | ABBA over BAAB in units of two fingers, dummies at both ends |
| cascode | Xc1, Xc2, Xca | one diffusion each |
| load | Xz, Xr3, X3 (A), X4 (B), X6, Xr1, Xcp with Xrg, Xcm | Xz and Xr3 in deep n-well, ABBA with dummies, then one diffusion each |

The trim DAC, as a subcell, and the Miller capacitor Xcc stand to the right of the pair and cascode rows, below the load row. Xcc is one capm over met3, with its top plate tied by met4 straps. In the DAC, the current sources are chains of 1 um fingers that share vss, with the MSB and bit 2 split over two rows, and the steering switches and complement inverters share the top row. Xr1 stands beside X6, and Xrg shares one diffusion with Xcp, the device it mirrors.

### 1.1 Isolated p-wells

The nulling resistor Xz has its body on cz and its replica Xr3 has its body on a, so each stands in a p-well of its own. Both p-wells lie in one deep n-well (64/18) at the left end of the load row. An n-well ring tied to vdd straddles the edge of the deep n-well and runs between the two p-wells, and it is tapped on its left and right sides. Each device keeps its own p-tap ring, which ties its p-well to its body net. Magic extracts each p-well as a node of its own, so LVS sees the fourth terminal of Xz on cz and that of Xr3 on a.

The island is drawn to the rules below, taken from the KLayout deck of the PDK and from the full rules of Magic.

| Rule | Minimum | Drawn |
|---|---|---|
| n-well ring inside the deep n-well edge (nwell.6) | 1.03 um | 1.2 um |
| n-well ring outside the deep n-well edge (Magic, nwell.5a) | 0.4 um | 0.5 um |
| deep n-well to any other n-well (Magic, nwell.7) | 4.5 um | 4.5 um or more |
| p-tap to n-well (diff/tap.11) | 0.13 um | 0.325 um |
| n-well between the two p-wells (nwell.1) | 0.84 um | 1.0 um |
| deep n-well spacing (dnwell.2) | 6.3 um | one deep n-well only |

In its own row, the island keeps from every p-channel part the distance that nwell.7 asks for. Wells in the rows above and below are kept clear by the floorplan, which puts the island in the top row, above n-channel rows and away from the p-channel devices at the right end of the DAC.

## 2. Building

`make layout` runs layout/opamp.py with `$(PYTHON_EXE)` and writes the files below.

| File | Contents |
|---|---|
| build/layout/misfit_opamp.gds | the op-amp, with misfit_trimdac as a subcell |
| build/layout/misfit_trimdac.gds | the trim DAC alone |

The schematics of both cells carry no estimated wire loads, because the extraction puts the drawn wiring in their place. The plot doc/opamp_layout.png is made from the GDS with `$PYTHON_EXE layout/plot.py build/layout/misfit_opamp.gds doc/opamp_layout.png 1000`.

## 3. Netlist changes

A device that the netlist gains is placed as a diffusion of its own at the end of a spare row (cascode for NMOS and load for PMOS, the switch row in the DAC), and a device that it loses is left out. Both are printed as notes. To place a new device on purpose, name it in OPAMP_ROWS or DAC_ROWS in opamp.py, for example `chain("Xrp1", "Xrp2")`, which puts two devices that share a net on one diffusion. A width that does not split into the chosen number of fingers on the 5 nm grid stops the build with a message.

An n-channel device whose body is not vss must not stand in a spare row, where its p-tap would short its body to the substrate. Name it in a chain with `ring="vdd"`, as Xz and Xr3 are, which draws each of the chain's diffusions in a p-well of its own over one deep n-well.

## 4. Verification

DRC, LVS and extraction are judged by `signoff run signoff/opamp.toml --only drc,lvs,pex`, and the planted fault tests/faults/opamp_dac_crossed.patch by `--only lvs,faults`. The layout drawn from the current netlist gives the figures below.

| Figure | misfit_opamp | misfit_trimdac |
|---|---|---|
| Extent | 116.13 um x 89.91 um | 53.44 um x 34.17 um |
| Area (area_um2) | 10441 um2 | 1826 um2 |
| Wiring capacitance (wiring_fF) | 1009 fF | 238.5 fF |
| Violations, KLayout deck and Magic full rules | 0 | 0 |
| LVS | 54 devices and 13 ports match | 34 devices and 11 ports match |
