# sense_core layout: design notes

## 1 Design

The layout of sense_core is drawn by one Magic script, layout/sense_core.tcl, which `make layout` runs to write build/layout/sense_core.gds. Every transistor and resistor comes from the kit's device generators in Magic. Each transistor is drawn as single-finger units of the schematic's finger width, so that a device can be split and mixed with its match, and LVS merges the parallel units again. Each long res_high_po is a chain of straight bars of equal length joined in m1, which LVS merges into one resistor. The MIM capacitors are painted by the script as capm over an m3 bottom plate, because the generator's defaults stop at 30 um a side and the plates here are 16 to 79.8 um.

The devices sit in rows that follow the signal from the bottom up: Catt plate generator, input network, stage 1, stage 2, rectifier, detector mirrors and filter. Every gate is taken up and every source, drain or resistor end is taken down in m1 to a band of horizontal m2 tracks between two rows. The script holds an explicit table of the tracks of every band, from the bottom up, and a table of the m1 columns in the channels beside the rows. A gate stub lands on the lowest track of its net and a source, drain or resistor stub on the highest, so a net can have a second track as a shield, joined at its columns only. Nets of different tiers share a column place where their heights do not overlap. Side A of the amplifier and the signal detector use the left channel, side B and the replica the right one, on mirrored places.

The rows are centred, and where a source or drain stub of a row would meet a gate stub of the row below in a band that both nets share, the row carries a fixed shift in a small table (0.3 um for the input resistors, 0.5 um for the stage 1 pair and the stage 2 tails). Before writing, the script compares every metal shape that it drew with every other shape of another net and stops on any pair closer than the metal spacing, so a short or a spacing error is named with its nets and place instead of being found by LVS.

Each transistor row has its own tap ring. NMOS rows have a p+ ring to VSS. PMOS rows have an n+ ring in their n-well, tied to VDD for the mirrors and tails, and to the common source for each input pair and for the bleed cascode, whose wells are their own. The sides of every ring are strapped in m1 and its top and bottom in m2 over the ring, with a contact about every 10 um where no stub crosses. VDD and VSS have a column in both channels, and every ring on a supply is tapped into both.

The MIM plates stand in two mirrored columns outside the channels, in the order of the signal, and the bias plates (CV1, CVR, CV2 and CEN, the ENB delay capacitor) lie over the amplifier rows as a VSS shield. A top plate is reached through one 3 um contact pad with m4 over it at the edge facing its column, and a short m4 tab runs to a via stack on the column. The bottom plate leaves by an m3 tab. Catt is wider than its column and covers the channel, so both of its tabs leave over its top edge, because no via may lie under capm. No plate lies over the rectifier, mirror or filter rows.

## 2 Floorplan

The rows are listed below from the bottom up.

| Tier | Row | Ring | Contents |
|---|---|---|---|
| Input network | Plate generator | n+, VDD | MVPS, MVP |
| Input network | Input resistors | none | RVPA (two bars), RTA, RA, RB, RTB (six bars each), RVPB (two bars) |
| Input network | Input switches | p+, VSS | range inverters, LTA, STA, SA, HA and HB, SB, STB, LTB, MV1D, MVPD, ENN |
| Stage 1 | Loads | p+, VSS | bleed sinks, lvt loads, bleed reference |
| Stage 1 | Pair | n+, TAIL1 | input pair |
| Stage 1 | Tails | n+, VDD | tail mirror and its diode, BRP, MEN, ENP, range inverters, MV1S, MV1 |
| Stage 1 | Cascode | n+, BSRC | bleed cascode |
| Stage 2 | Resistors | none | RV1, R1A, R1B, RV2 |
| Stage 2 | Loads | p+, VSS | MV2D, S1A, lvt loads, S1B |
| Stage 2 | Pair | n+, TAIL2 | input pair |
| Stage 2 | Tails | n+, VDD | tail mirror and its diode, MEN, MV2S, MV2, MVRE, MVRD, MVRM |
| Rectifier | Resistors | none | R2A, R2B (ten bars each) |
| Rectifier | Rectifier | p+, VSS | S2A, rectifier pairs of signal and replica, VR diode, S2B |
| Detector | Mirrors | n+, VDD | diodes, 1:5 outputs and boost copies of signal and replica |
| Detector | Filter | p+, VSS | settle switches, filter diodes, boost diodes |
| Detector | Filter resistors | none | R2 of signal and replica (four bars each) |

The plates are listed below from the bottom up, with the tier beside which they stand.

| Left column | Right column | Over the rows | Tier |
|---|---|---|---|
| CAA | CAB | | Input network |
| CC | CD | CV1, CVR | Stage 1 |
| C1A | C1B | CV2, CEN | Stage 2 |
| C2A | C2B | | Stage 2 and rectifier |
| CF of the signal | CF of the replica | | Detector |
| C2 of the signal | C2 of the replica | | Detector |

## 3 Tracks and channels

The track table sets three rules. Nets of opposite phase (GA, O1B, G2B, O2A and RA against GB, O1A, G2A, O2B and RB) never lie on adjacent tracks. Each matched pair (GA and GB, ATTA and ATTB, G2A and G2B, RA and RB, O1A and O1B, O2A and O2B, the rectifier, boost, filter and output nodes of signal and replica) has tracks of the same nets on both sides of it, mostly VSS shields. The gates of each pair get a VSS track on each side, since a VDD neighbour would couple the rail into gate B, whose coupling capacitor goes to VSS.

The column places are listed below from the rows outwards. A place shared by several nets holds them at heights that do not overlap.

| Place | Left channel | Right channel |
|---|---|---|
| 1 | ATTA, G2A, rectifier node of the signal | ATTB, G2B, rectifier node of the replica |
| 2 | GA, TAIL2, boost node of the signal | GB, TAIL2, boost node of the replica |
| 3 | TAIL1, filter node of the signal | TAIL1, filter node of the replica |
| 4 | BREF, RA | BREF, RB |
| 5 | O1A, O2A, DET | O1B, O2B, REP |
| 6 to 14 | HIGH, RANGE, RANGEB, IB1 and VB2, VB1, VR and VPLATE, SETTLE, VDD, VSS | X1, X2 and XP, BSRC and IB2, VB2 and IBVR, EN, ENB, VR, VB1, VDD, VSS |

No high-impedance net runs further than to its neighbour tier. Each stage output (O1A, O2A) sits at least three places from its own stage's input, so its column never runs beside the gate column that it would load as a Miller capacitance.

## 4 Matching

The following table lists the matching that is drawn.

| Devices | Arrangement |
|---|---|
| Rectifier pairs of signal and replica, VR diode | one row, common centroid (A_s B_r B_s A_r A_r B_s B_r A_s), VR diode units at both ends, one dummy at each end |
| Detector mirrors (diode D, 1:5 output M, boost copy B) | one row of 20 units, D_s D_s D_r B_s B_r D_r D_r B_s B_r M_s M_r B_s B_r D_s D_s B_s B_r D_s D_r D_r, one dummy at each end; the replica is the signal mirrored, and each output sits exactly at the centroid of its own diode and boost units |
| Filter diodes and boost diodes | each filter diode amid the four units of its own boost diode, the replica half the mirror image of the signal half |
| Range switches HA and HB | interdigitated (ABBAABBA) |
| Input pair of each stage | own n-well on its tail, 20 units ABBA, one dummy at each end |
| Stage 1 bleed sinks, lvt loads and bleed reference | bleed units ABBAABB, then load A, reference, load B, then the first half mirrored with A and B exchanged, one dummy at each end |
| Stage 2 lvt loads | side by side, one dummy at each end |
| Tail mirrors | stage 1 six units each side of its diode and the bleed reference unit, stage 2 four units each side of its diode, dummies at the ends |
| Re-bias resistors RA, RB and RTA, RTB | mirrored about the middle of one row |
| Coupling resistors R1A, R1B and R2A, R2B | side by side, mirrored |
| Plates of side A and B, signal and replica | mirrored columns at equal heights |

Every dummy has gate, source, drain and body on one net, so LVS drops it and the schematic holds none. Every port is labelled on its m1 column in the top cell.

## 5 Area

The bounding box is 205.9 by 326.1 um, which is 67,183 um² (sense_core.area_um2 of `signoff run signoff/sense_core.toml` with the Catt plate generator drawn), within the 0.07 mm² of the architecture's section 4. The plate generator row and its bands add about 15 um of height, and its two resistors fill the input resistor row to the width of the stage 2 resistor row, which sets the width. The rows reach 328 um and the plate columns 321 um. Each channel holds 14 column places, because VPLATE shares a place with VR and XP with X1 and X2.

## 6 Results

### 6.1 Checks

The checks below come from `signoff run` on a scratch configuration whose layout key names the GDS of this script (run layout/signoff_final, extracted where it applies).

| Check | Result |
|---|---|
| DRC, Magic full rules | 0 errors |
| DRC, kit KLayout deck | 0 errors |
| LVS, netgen | match, 92 devices and 12 ports after merging |
| Extraction (sense_core.wiring_fF) | 2,239 fF, against 5,993 fF before |
| core_output at tt, ss_cold and ff_hot | met, 101.6 to 115.8 mV (section 6.4) |
| Planted fault (one rectifier unit on the replica's drain) | caught by lvs |

### 6.2 Wiring of the main nets

The following table gives the wiring capacitance that extraction adds to each net, summed over every coupling of the net in the extracted netlist. The figures before come from the previous floorplan (milestone 3, 5,993 fF in all) and the figures after from run layout/signoff_final (extracted). The figures before include the m4 to m3 overlap beside each MIM (section 6.3), which was most of the Catt top plate's figure.

| Net | Before, side A or signal (fF) | Before, side B or replica (fF) | After, side A or signal (fF) | After, side B or replica (fF) |
|---|---|---|---|---|
| Catt top plate (ATTA, ATTB) | 607.8 | 607.4 | 35.7 | 33.1 |
| Gate (GA, GB) | 230.3 | 240.1 | 58.8 | 57.2 |
| Stage 1 output (O1A, O1B) | 206.9 | 207.1 | 97.6 | 94.7 |
| Stage 2 gate (G2A, G2B) | 168.0 | 176.9 | 43.6 | 44.8 |
| Stage 2 output (O2A, O2B) | 220.1 | 219.0 | 80.9 | 79.3 |
| Rectifier gate (RA, RB) | 178.9 | 189.7 | 30.0 | 30.2 |
| Rectifier node | 101.7 | 98.6 | 50.0 | 49.1 |
| Boost node | 48.1 | 48.6 | 22.0 | 21.8 |
| Filter node | 287.6 | 299.4 | 45.6 | 45.8 |
| Output (DET, REP) | 272.2 | 276.0 | 16.3 | 13.5 |

The gates, stage nodes, rectifier gates and detector nodes of each matched pair are now within 3 %. ATTA carries 2.6 fF (8 %) more than ATTB, spread over its couplings to VSS, GA and VB1, and DET 2.8 fF more than REP, mostly to VSS and VDD. The stage outputs keep the largest figures, mainly VSS shields (about 50 fF) and the tail net (26 fF) beside the drains of each pair, which the stage drives at low impedance. Each stage 2 gate carries 3.1 fF to its own output at the pair's gate contacts, which sit next to the drain strips in every unit.

### 6.3 Metal 4 over the MIM plates

Magic's extraction adds the m4 to m3 overlap beside each MIM wherever m4 lies over a plate (tool notes, section 3). The following table compares the coupling between the two plate nets of each capacitor whose bottom plate is not VSS, where that coupling is the overlap alone (extracted).

| Capacitor | Before, full m4 top plate (fF) | After, contact pad only (fF) |
|---|---|---|
| CC (GA, VDD) | 129.1 | 1.8 |
| C1A, C1B (G2A, O1A and G2B, O1B) | 92.5, 93.7 | 1.9, 1.8 |
| C2A, C2B (RA, O2A and RB, O2B) | 102.8, 94.8 | 2.0, 2.0 |

### 6.4 Core output

The core_output bench drives sense_core alone through the fixture's impedances. The following table gives DET − REP at 30 mVpp (limit 53 to 116 mV), extracted.

| Corner | Before (mV) | Run layout/signoff_final (mV) | Schematic sizes restored, run layout/trial/signoff2 (mV) |
|---|---|---|---|
| tt | 80.7 | 107.7 | 85.4 |
| ss_cold | 89.1 | 115.8 | 93.5 |
| ff_hot | 74.2 | 101.6 | 79.4 |

With the short wiring the output rises to within 0.2 mV of the upper limit at ss_cold, because the stage 1 load and the filter diode were narrowed to make up for the old wiring (The sense chain on the extracted core, section 1). The last column comes from private copies of the cells with the stage 1 lvt load at W = 2.4, the filter diode at W = 1.4 and its boost diode at four times that (5.6), drawn with the same script at those unit sizes, and lies near the middle of the window at every corner.

## 7 Failures met

### 7.1 Magic's snap command shadowed

A helper procedure named `snap` replaced Magic's own command, so the script stopped with "can't use non-numeric string as operand". The helper was renamed.

### 7.2 GDS written from a stale cell

`gds write` failed with "Failure to read entire subtree" after a saved .mag was loaded whose generated subcells had never been saved. The script saves no .mag and builds the cell afresh on every run.

### 7.3 Staggered gate contacts

At L = 0.15 um with more than one finger, the transistor generator puts the gate contacts of alternate fingers at the bottom whatever `botc` says, which breaks a scheme that takes every gate up. Every transistor is drawn as single-finger units with the gate contact on top.

### 7.4 Metal 1 notch between pads of one net (m1.2, met1.2)

A gate stub of one row and a source stub of the row above met the same track 0.075 um apart, and their via pads left a notch below the m1 spacing. Pads of one net closer than 0.8 um on a track are bridged in m1.

### 7.5 Small metal 3 pads (m3.6, met3.6)

The 0.4 um m3 landing pads of the via2 and via3 stacks were under the 0.24 um² minimum area. The pads are 0.5 um.

### 7.6 Ideal wire loads in the schematics

LVS refuses ideal capacitors, so the estimated wire loads of input_network, detector and the amplifier were removed from the cells, since extraction supplies them. A schematic run of sense_core carries no wiring at all.

### 7.7 Opposite phases side by side

In the first floorplan the two sides of each amplifier net had adjacent columns and tracks, with 24 to 34 fF between them, and the extracted output lost a further 8 % at tt. Nets of opposite phase are kept apart by a quiet net in every band and channel (section 3).

### 7.8 Make target and Magic's prompt

`make layout` reported the target up to date because of the layout/ folder, so the target is phony. Magic stays at its prompt after a script error, so the target closes its input and fails when no GDS was written.

### 7.9 Contacts without cuts

The first GDS of this floorplan had 17 "no room for contacts" messages from `gds write` on mcon, via1 and via3 squares, and LVS found the rings of two rows open. Each corner of a square was rounded to the 5 nm grid on its own, so some contacts came out 0.165 um wide, too small for a cut. The centre of a square is put on the grid first.

### 7.10 Via under a MIM plate (capm.8)

Catt covers its own columns, and its bottom plate was first dropped onto its VSS column through a via2 under the plate, which Magic's rules refuse within 0.1 um of capm. Both tabs of Catt now leave over its top edge.

### 7.11 Stubs meeting in a shared band

Where a net has stubs from both rows in one band, a source stub of the upper row can come down past the track of a gate stub of the lower row. The short check found two such places (ATTA and GA against VB1 under the input switches, O1A against O1B under the stage 1 pair), which the fixed row shifts of section 1 clear.

### 7.11 Longer rows met the row below

Widening the tail rows for the 40 uA VB1 and VB2 generators moved their centred units, and a tail2 drain stub of the stage-2 tail row landed on the same track as a dummy gate stub of the stage-2 pair below, 0.13 um apart (via1 spacing, Magic and KLayout). Cause: rows are centred, so a longer row shifts every stub in it. Fix: the stage-2 tail row is moved 0.5 um right in the row shift table.

### 7.12 A fault left a track with nothing on it

The range-polarity fault moved the range switch gates from HIGH to RANGEB, which left HIGH's track in the stage-1 load band with no stub, and the script refuses such a track, so the fault's build failed in a clean-clone run and counted as no catch. Cause: the patch changed the units but not the track table. Fix: the patch also drops HIGH from that band's tracks, and the patched layout passes DRC and LVS.

## 8 Open items

- The extracted output sits at the top of the core_output window (section 6.4). The stage 1 load and filter diode sizes that made up for the old wiring should return to W = 2.4 and W = 1.4 in the schematics, with the unit sizes of the script to match.
- The chain's benches with this extracted core (transfer, linearity and flatness at every corner) have not been run.

## 9 Later changes

The tables above describe the drawing before the plate generator, the 5:2 detector mirrors, the stage-2 clamps and the stage-1 load gate resistors. The detector mirror row now holds two output units for each detector at the centroid of its diode units, the stage-1 gate resistors stand at the ends of the stage-2 coupling resistor row, VB2's drop stands at the ends of the rectifier coupling resistor row, and the plate generator has its own row below the input network. At commit c32eda8 the core measures 69,932 um2 (213.1 by 328.2 um) with 2,682 fF of extracted wiring (sense_core's sign-off in the clean-clone CI run). The per-net tables were not made again.


### 9.1 Merge of the plate generator with the overload and flatness rows

The layout of the plate generator and the layout of the overload and flatness changes were drawn on separate copies, and merging the two tables failed three times (`make layout`, then `signoff run signoff/sense_core.toml`).

- "no clear height for a tab between 95.835 and 110.835": the top-plate tab search over CAA found room for one tab but not for the bottom-plate tab below the next row band. Fix: the search window over a plate's top edge is 20 um instead of 15 um.
- DRC capm.2b and capm.11 at (+-46.25, 96.4): the top-plate tab started 1.0 um above the plate, so its metal3 landing lay 0.67 um from the plate's bottom metal3 against 1.2 um. Fix: the tab starts 2.0 um above the plate.
- Area 73,164 um2 against the 0.07 mm2 budget: the input resistor row, with the plate generator's drop and the stage-1 gate resistors, was 81.3 um wide, the widest row. Fix: the gate resistors moved to the ends of the stage-2 coupling resistor row, VB2's drop to the ends of the rectifier coupling resistor row, and ibvr shares its column with glb. A column shared by vb2 and ibvr had shorted them once VB2's drop moved up. The core then measured 69,932 um2.

### 9.2 Stage-2 tail at half density

The stage-2 tail row holds 8 + 8 tail units and two reference units (keys tail and tref), VB2's drop is two 4 um bars (key rvb2), VB1's second drop bar is a 14.7 um chain (key rvb) and the plate generator's third bar a 10.6 um chain (key rvpc). The stage-2 tail row is now the widest, and the core measures 74,897 um2 (219.3 by 341.5 um, `make layout` at commit e115f2b), over the 0.07 mm2 of the plan, which the core had already passed at 72,766 um2. `signoff run signoff/sense_core.toml --only drc,lvs,pex` passed all three on the same drawing.
