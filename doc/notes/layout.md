# sense_core layout: design notes

## 1 Design

The layout of sense_core is drawn by one Magic script, layout/sense_core.tcl, which `make layout` runs to write build/layout/sense_core.gds. Every transistor and resistor comes from the kit's device generators in Magic. Each transistor is drawn as single-finger units of the schematic's finger width, so that a device can be split and mixed with its match, and LVS merges the parallel units again. Each long res_high_po is a chain of straight bars of equal length joined in m1, which LVS merges into one resistor. The MIM capacitors are painted by the script as capm over an m3 bottom plate with an m4 top plate, because the generator's defaults stop at 30 um a side and the plates here are 22.4 to 79.8 um.

The devices sit in rows. Every gate is taken up and every source, drain or resistor end is taken down in m1 to a band of horizontal m2 tracks, one track a net, and each track runs to a vertical m1 column of its net in a channel at the left or right edge. A net gets a column only where it is a port, a ring, a capacitor plate or reaches more than one band, and a net of one band is joined by its track alone. The nets of the replica, and of the dummy capacitor and attenuator copy on gate B, use the right channel, so that each signal net and its replica run over the same length of track. The rows are centred between the channels for the same reason. Where a source or drain stub of a row would cross the track of a gate stub of the row below, the row is moved right in 0.1 um steps until no such pair is closer than 0.5 um.

The two sides of the amplifier carry the signal in opposite phases (GA, O1B, G2B, O2A and RA in one, GB, O1A, G2A, O2B and RB in the other). A capacitance between nets of opposite phase loads each of them as twice its value, and one from a stage output back to its input acts as a Miller capacitance. In every band and in the left channel, a net is therefore placed at least two quiet nets after a net of the other phase.

Each transistor row has its own tap ring, because the n-wells and the VDD plate of CC carry the rail's ripple into the substrate. NMOS rows have a p+ ring to VSS. PMOS rows have an n+ ring in their n-well, tied to VDD for the mirrors and tails, and to the common source for each input pair and for the bleed cascode, whose wells are their own.

The MIM capacitors stand in two columns of tiers over the rows. The first plate of a tier sits at the outer edge of its column, and both its plates are brought out by tabs to via stacks on the channel columns. A second plate beside it has no free edge towards the channel, so its tabs drop into two lanes under the tier (m4 for the top plate, m3 for the bottom plate) and run out beneath the first. The VSS plates of Catt and the filter capacitors lie over the lower rows as a shield, and the capacitors whose bottom plates carry signal (the coupling capacitors) sit at the top, over the coupling resistors and above the rows. The sizes of every unit, bar and plate sit in tables at the top of the script.

## 2 Floorplan

The rows are listed below from the bottom up.

| Row | Ring | Contents |
|---|---|---|
| Rectifier | p+, VSS | rectifier pairs of signal and replica, VR diode |
| Switches | p+, VSS | filter diodes, detector settle switches, input settle switches, range switches, range inverters |
| Mirrors | n+, VDD | detector mirrors of signal and replica, VR mirror and enable, range inverters |
| Resistors | none | RA, RB, RTA, RTB, R2 of signal and replica |
| Loads | p+, VSS | stage 1 bleed sinks, lvt loads and bleed reference, stage 2 lvt loads, coupling settle switches, VB1 and VB2 discharge switches, enable inverter |
| Stage 1 pair | n+, TAIL1 | input pair of stage 1 |
| Stage 2 pair | n+, TAIL2 | input pair of stage 2 |
| Cascode | n+, BSRC | bleed cascode |
| Tails | n+, VDD | tail mirrors and their diodes, bleed reference, enables, VB1 and VB2 diodes and their switches, enable inverter |
| Coupling resistors | none | R1A, R1B, R2A, R2B, RV1, RV2 |

The capacitor tiers are listed below from the bottom up, outer plate first.

| Tier | Left column | Right column |
|---|---|---|
| 1 | CAA | CAB |
| 2 | CF of the signal | CF of the replica |
| 3 | C2 of the signal | C2 of the replica |
| 4 | CC | CD, CVR |
| 5 | C1A, C1B | CV2, CV1 |
| 6 | C2A, C2B | |

## 3 Matching

The following table lists the matching that is drawn.

| Devices | Arrangement |
|---|---|
| Rectifier pairs of signal and replica, VR diode | one row, common centroid (A_s B_r B_s A_r A_r B_s B_r A_s), VR diode units at both ends, one dummy at each end |
| PMOS mirrors of signal and replica (diode, 1:5 copy, boost copy) | one row, interdigitated unit by unit in alternating order, one dummy at each end |
| Filter diodes | interdigitated, one dummy at each end |
| Range switches HA and HB | interdigitated (ABBAABBA) |
| Input pair of each stage | own n-well on its tail, 20 units ABBA, one dummy at each end |
| Stage 1 bleed sinks, lvt loads and bleed reference | bleed units ABBAABB, then load A, reference, load B, then the first seven mirrored with A and B exchanged, so both sides share one centroid; one dummy at each end |
| Stage 2 lvt loads | side by side, one dummy at each end |
| Tail mirrors | stage 1 six units each side of its diode and the bleed reference unit, stage 2 four units each side of its diode, dummies at the ends |
| Bleed cascode | own n-well on its source, one dummy at each end |
| Re-bias resistors RA, RB and RTA, RTB | four bars each, side by side |
| Coupling resistors R1A, R1B, R2A, R2B | six bars each, side by side |
| Catt copies, CC and its dummy, Cf and C2 of signal and replica | side by side in the two columns |
| Coupling capacitors C1A, C1B and C2A, C2B | side by side, each pair in one tier |

Every dummy has gate, source, drain and body on one net, so LVS drops it and the schematic holds none. Every port is labelled on its m1 column in the top cell.

## 4 Area

The bounding box is 207.5 by 316.1 um, which is 65,600 um² (the lvs figure sense_core.area_um2), within the 0.07 mm² of the architecture's section 4. The drawn MIM comes to 33,731 um², about half of the box. The left column of six tiers sets the height, and the rows reach 270 um of it. The left channel holds 35 columns and the right one 8.

## 5 Results

### 5.1 Checks

The checks below come from `signoff run signoff/sense_core.toml` (extracted where it applies).

| Check | Result |
|---|---|
| DRC, kit KLayout deck and Magic full rules | 0 errors |
| LVS, netgen | match, 86 devices and 12 ports after merging |
| Extraction (sense_core.wiring_fF) | 5,993 fF |
| core_output at tt, ss_cold and ff_hot | met, 74.2 to 89.1 mV |
| Planted fault (one rectifier unit on the replica's drain) | caught by lvs |

### 5.2 Wiring of matched nets

The following table gives the wiring capacitance that extraction adds to the matched nets, summed over every coupling of the net in the netlist of `signoff extract signoff/sense_core.toml sense_core` (extracted). A top plate's figure includes the fringe onto its own bottom plate.

| Net | Signal or side A (fF) | Replica, copy or side B (fF) | Difference |
|---|---|---|---|
| Catt top plate (ATTA, ATTB) | 607.8 | 607.4 | −0.1 % |
| Filter node | 287.6 | 299.4 | +4.1 % |
| Output (DET, REP) | 272.2 | 276.0 | +1.4 % |
| Gate (GA, GB) | 230.3 | 240.1 | +4.3 % |
| Rectifier node | 101.7 | 98.6 | −3.1 % |
| Boost node | 48.1 | 48.6 | +1.0 % |
| Stage 1 output (O1A, O1B) | 206.9 | 207.1 | +0.1 % |
| Stage 2 gate (G2A, G2B) | 168.0 | 176.9 | +5.3 % |
| Stage 2 output (O2A, O2B) | 220.1 | 219.0 | −0.5 % |
| Rectifier gate (RA, RB) | 178.9 | 189.7 | +6.0 % |

Every signal and replica pair is within 4.3 %. The two sides of the amplifier are not a signal and replica pair. G2B and RB carry about 15 fF more than G2A and RA, because in the band under the coupling resistors their tracks lie beside those of VB2 and VB1 (15 and 17 fF), while G2A lies at the edge of the band.

### 5.3 Core output

The core_output bench drives sense_core alone through the fixture's impedances. The following table compares the schematic, which has no wire loads since extraction supplies them, with the extracted layout (limit 53 to 116 mV).

| Corner | DET − REP at 30 mVpp, schematic (mV) | Extracted (mV) |
|---|---|---|
| tt | 95.7 | 80.7 |
| ss_cold | 104.1 | 89.1 |
| ff_hot | 90.5 | 74.2 |

The schematic figures come from `signoff sim signoff/sense_core.toml core_output --corner tt,ss_cold,ff_hot --schematic` and the extracted ones from `signoff run signoff/sense_core.toml`. The extracted output is about 16 % lower, and the loss lies wholly in the amplifier's wiring. With every wiring capacitance on the amplifier nets (GA, GB, the stage nets, RA and RB) removed from a copy of the extracted netlist, the output at tt returns to 95.6 mV. That copy was simulated by `signoff sim CONFIG core_output --corner tt` on a scratch configuration whose [[cell]] entry sets `extracted` to it. Because the detector squares its drive, a loss of gain in the amplifier counts twice at the output. The rest is mainly the m1 columns of RA, RB, G2A and G2B, which run most of the height of the core, because the rectifier at the bottom of the rows is driven from coupling capacitors at the top.

### 5.4 Chain with the extracted core

The transfer bench of the whole chain was run with the extracted sense_core by `signoff sim CONFIG transfer --corner tt,ff_hot` on a scratch copy of the chain's sign-off configuration that adds the [[cell]] entry of sense_core with its layout, and with the schematic by `signoff sim signoff/gotripplecheck.toml transfer --corner tt,ff_hot --schematic`. Both ran on the same cells, and the other blocks are schematics in both. The following table compares them.

| Row (limit) | tt, schematic | tt, extracted core | ff_hot, schematic | ff_hot, extracted core |
|---|---|---|---|---|
| slope_low (3.0 to 5.5 mV/mVpp) | 4.28 | 3.64 | 4.53 | 3.72 |
| slope_high (0.6 to 1.1 mV/mVpp) | 0.861 | 0.761 | 0.926 | 0.803 |
| linearity_low (at most 5 % FS) | 3.64 | 4.35 | 4.69 | 5.29 |
| linearity_high (at most 5 % FS) | 4.12 | 4.84 | 4.81 | 5.44 |

The slopes fall by 15 to 18 %, as the core output does. With less drive the rectifier works further into its square-law region, so the deviation from a straight line grows, and both linearity rows are missed at ff_hot by the extracted core.

## 6 Failures met

### 6.1 Magic's snap command shadowed

A helper procedure named `snap` replaced Magic's own command, so the script stopped with "can't use non-numeric string as operand". The helper was renamed.

### 6.2 GDS written from a stale cell

`gds write` failed with "Failure to read entire subtree" after a saved .mag was loaded whose generated subcells had never been saved. The script saves no .mag and builds the cell afresh on every run.

### 6.3 Staggered gate contacts

At L = 0.15 um with more than one finger, the transistor generator puts the gate contacts of alternate fingers at the bottom whatever `botc` says, which breaks a scheme that takes every gate up. Every transistor is drawn as single-finger units with the gate contact on top.

### 6.4 Metal 1 notch between pads of one net (m1.2, met1.2)

A gate stub of one row and a source stub of the row above met the same track 0.075 um apart, and their via pads left a notch below the m1 spacing. Pads of one net closer than 0.8 um on a track are bridged in m1.

### 6.5 Small metal 3 pads (m3.6, met3.6)

The 0.4 um m3 landing pads of the via2 and via3 stacks were under the 0.24 um² minimum area. The pads are 0.5 um.

### 6.6 Ideal wire loads in the schematics

LVS refuses ideal capacitors, so the estimated wire loads (CWGA and CWGB of input_network, CWO of detector, CWA, CWB, CW1A, CW1B, CW2A and CW2B of the amplifier) were removed from the cells, since extraction supplies them. A schematic run of sense_core now carries no wiring at all.

### 6.7 Parasitics of signal and replica unequal

With the rows under the left capacitor column, the replica's tracks to the right channel were longer, and extraction gave 266 against 330 fF on the filter nodes and 169 against 216 fF on GA and GB. Centring the rows between the channels brought each pair within 5 %.

### 6.8 Make target and Magic's prompt

`make layout` reported the target up to date because of the layout/ folder, so the target is phony. Magic stays at its prompt after a script error, so the target closes its input and fails when no GDS was written.

### 6.9 Stub clearance too strict

The first check behind the row shift treated every source or drain stub within 0.5 um of a gate stub of the row below as a short, and found no place for the switch row within 3 um. Two such stubs can only meet when both nets have stubs from both rows in the band and the lower row's net has the higher track, so the check was narrowed to those pairs, and no row needs a shift.

### 6.10 Nested keys in `dict lappend`

`dict lappend` takes a single key, so the tiers of each column came out as one flat list and the script stopped with "expected floating-point number". The tiers are built with `dict set` on both keys.

### 6.11 Extracted output 22 % under the schematic

The first cut gave 74.9, 83.8 and 67.5 mV at tt, ss_cold and ff_hot on the extracted netlist. In alphabetical order the two sides of each amplifier net had adjacent columns and tracks, with 24 to 34 fF between them, and removing only those five couplings from a copy of the netlist gave 82.6 mV at tt. Keeping nets of opposite phase two quiet nets apart (section 1) brought those couplings to 4 to 10 fF and the output to the figures of section 5.3.

### 6.12 Pending rows once met

With the layout passing, `signoff run signoff/sense_core.toml` fails lvs, pex, spec and faults on "nothing fails under the pending row", because signoff/pending still lists sense_core:lvs, sense_core:pex, sense_core:spec:core_output and sense_core:faults:centroid_unit. Those rows must leave the pending list.

## 7 Open items

- The layout key of sense_core is not yet set in the sign-off configuration of the chain, so the chain's benches still simulate the schematic.
- With the extracted core, linearity_low and linearity_high miss their 5 % at ff_hot (section 5.4). The wiring load is spread over every amplifier node at 3 to 4 % of each coupling divider, so no single change of the floorplan recovers the 15 % of gain that it costs.
- The two sides of the amplifier differ by 5 to 6 % in wiring on G2A, G2B and RA, RB (section 5.2). Tracks ordered so that both sides have quiet neighbours of the same kind would reduce it.
