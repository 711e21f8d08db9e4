# sense_core layout: design notes

## 1 Design

The layout of sense_core is drawn by one Magic script, layout/sense_core.tcl, which `make layout` runs to write build/layout/sense_core.gds. Every transistor and resistor comes from the kit's device generators in Magic. Each transistor is drawn as single-finger units of the schematic's finger width, so that a device can be split and mixed with its match, and LVS merges the parallel units again. Each long res_high_po is a chain of straight bars of equal length joined in m1, which LVS merges into one resistor. The MIM capacitors are painted by the script as capm over an m3 bottom plate with an m4 top plate, because the generator's defaults stop at 30 um a side and the plates here are 31.6 to 79.8 um.

The devices sit in rows. Every gate is taken up and every source, drain or resistor end is taken down in m1 to a band of horizontal m2 tracks, one track a net, and each track runs to a vertical m1 column of its net in a channel at the left or right edge. The nets of the replica, and of the dummy capacitor and attenuator copy on gate B, use the right channel, so that each signal net and its replica run over the same length of track. The rows are centred between the channels for the same reason. Each transistor row has its own tap ring (p+ to VSS around NMOS rows, n+ in the n-well to VDD around the PMOS row), because the n-wells and the VDD plate of CC carry the rail's ripple into the substrate.

The MIM capacitors stand in two columns over the rows, with each signal capacitor beside its replica or copy. Both plates are brought out by tabs to via stacks on the channel columns. The VSS plates of Catt and the filter capacitors lie over the rows, and CC with its VDD plate is placed at the top of its column, clear of them. The sizes of every unit, bar and plate sit in tables at the top of the script.

The following table lists the matching that is drawn.

| Devices | Arrangement |
|---|---|
| Rectifier pairs of signal and replica, VR diode | one row, common centroid (A_s B_r B_s A_r A_r B_s B_r A_s), VR diode units at both ends, one dummy at each end |
| PMOS mirrors of signal and replica (diode, 1:5 copy, boost copy) | one row, interdigitated unit by unit in alternating order, one dummy at each end |
| Filter diodes | interdigitated, one dummy at each end |
| Range switches HA and HB | interdigitated (ABBAABBA) |
| Re-bias resistors RA, RB and RTA, RTB | four bars each, side by side |
| Catt copies, CC and its dummy, Cf and C2 of signal and replica | side by side in the two columns |

Every port is labelled on its m1 column in the top cell. While the amplifier is not drawn, its nets GA, GB, RA and RB are pins as well.

## 2 Drawn parts

The input network, both detectors (signal and replica) and the VR generator are drawn. The amplifier, the VB1 and VB2 generators and the enable inverter that serves them are not, so sense_core as a whole does not pass LVS yet. The floorplan leaves room for them above the resistor row, under the filter capacitors, where the rows can be extended with the two PMOS pairs in their own n-wells, the load diodes, the tail mirrors and the bleed sinks. Their capacitors (the coupling capacitors, CV1 and CV2, about 7,000 um²) go at the top of the columns, mostly the left one, which is about 36 um shorter than the right one. From the plate sizes the core then comes to about 190 by 310 um, within the 0.07 mm² of the architecture's section 4. The drawn MIM comes to 26,735 um² of the core's 34,000 um².

## 3 Results

The drawn part was checked in a scratch configuration of kind analog whose one cell wraps input_network, two detector instances and the VR generator, with the schematic wire-load capacitors removed, by `signoff run CONFIG --only drc,lvs,pex`. Extraction figures come from `signoff extract CONFIG sense_drawn` on the same configuration. The following table gives the results.

| Check | Result |
|---|---|
| DRC, kit KLayout deck and Magic full rules | 0 errors |
| LVS, netgen | match, 55 devices and 24 nets after merging |
| Planted fault (one rectifier unit on the replica's drain) | lvs fails, caught by the configuration's fault check |
| Bounding box (sense_core.area_um2) | 51,511 um² |

The following table gives the wiring capacitance that extraction adds to the matched nets, summed over every coupling of the net (extracted).

| Net | Signal (fF) | Replica or copy (fF) |
|---|---|---|
| Catt top plate (ATTA, ATTB) | 610 | 605 |
| Filter node | 291 | 298 |
| Output (DET, REP) | 271 | 273 |
| Gate (GA, GB) | 199 | 208 |
| Rectifier node | 101 | 98 |

Of the 199 fF on GA, 129 fF is the fringe of the CC top plate onto its own VDD bottom plate, which adds about 4 % to Cc. Catt gains 0.58 pF (4.6 %) from the same fringe onto its VSS plate, and the dummy capacitor on GB gains 0.17 pF. Both sides of the attenuator grow, so from these capacitances the ratio of high-range to low-range gain moves by less than 1 % (an estimate, not a simulation).

The core_output bench drives sense_core alone through the fixture's impedances. Its schematic figures, from `signoff sim signoff/sense_core.toml core_output --corner CORNER --schematic` with the cells as they stood, are given below (limit 53 to 116 mV).

| Corner | DET − REP at 30 mVpp, schematic (mV) |
|---|---|
| tt | 93.8 |
| ss_cold | 88.0 |
| ff_hot | 87.8 |

## 4 Failures met

### 4.1 Magic's snap command shadowed

A helper procedure named `snap` replaced Magic's own command, so the script stopped with "can't use non-numeric string as operand". The helper was renamed.

### 4.2 GDS written from a stale cell

`gds write` failed with "Failure to read entire subtree" after a saved .mag was loaded whose generated subcells had never been saved. The script saves no .mag and builds the cell afresh on every run.

### 4.3 Staggered gate contacts

At L = 0.15 um with more than one finger, the transistor generator puts the gate contacts of alternate fingers at the bottom whatever `botc` says, which breaks a scheme that takes every gate up. Every transistor is drawn as single-finger units with the gate contact on top.

### 4.4 Metal 1 notch between pads of one net (m1.2, met1.2)

A gate stub of one row and a source stub of the row above met the same track 0.075 um apart, and their via pads left a notch below the m1 spacing. Pads of one net closer than 0.8 um on a track are bridged in m1.

### 4.5 Small metal 3 pads (m3.6, met3.6)

The 0.4 um m3 landing pads of the via2 and via3 stacks were under the 0.24 um² minimum area. The pads are 0.5 um.

### 4.6 Ideal wire loads in the schematics

LVS refuses the ideal capacitors CWGA and CWGB of input_network and CWO of detector, because they can't be drawn. The drawn part was checked against copies without them. Once the layout key is set, those loads must leave the cells, since extraction supplies them.

### 4.7 Parasitics of signal and replica unequal

With the rows under the left capacitor column, the replica's tracks to the right channel were longer, and extraction gave 266 against 330 fF on the filter nodes and 169 against 216 fF on GA and GB. Centring the rows between the channels brought each pair within 5 %.

### 4.8 Make target and Magic's prompt

`make layout` reported the target up to date because of the layout/ folder, so the target is phony. Magic stays at its prompt after a script error, so the target closes its input and fails when no GDS was written.

## 5 Open items

- The amplifier, the VB1 and VB2 generators and the enable inverter are not drawn, so lvs, pex, the core_output row and the planted fault fail in the sense_core configuration. The fault can only be caught once lvs passes on the clean layout.
- core_output has no extracted figure yet.
- The rectifier is AC-coupled and re-biased inside the amplifier, so no extracted run of the detectors alone was made.
