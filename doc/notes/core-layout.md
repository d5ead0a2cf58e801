# Drawing the op-amp core

## Design

jiabuf_opamp is drawn by layout/jiabuf_opamp.tcl, which places the kit's device generators and draws the wiring between them. `make layout` writes build/layout/jiabuf_opamp.gds in about a second, and signoff/jiabuf_opamp.toml checks it with DRC, LVS and the openloop bench on the extraction. The cell is 123.8 µm by 136.3 µm (16876 µm²) with the slew boosters' row, the Cc switches and the two choppers, and was 123.8 µm by 124.7 µm (15430 µm²) before the boosters. The Cc switches, their channel-charge dummies and the park gates fit in the free space under the Cc array, the input chopper in the free space left of the quad's ring and the output chopper in the boosters' row, so none of them changed the size. C4 at 19 µm, a trial for the phase margin (design note *Chopped input in the monitoring mode*), widened the cell to 125.8 µm (17149 µm²), because the segments' group and its gate switches lie beside the array and move with its right edge.

| Group | Arrangement |
|---|---|
| input quad | two rows D A B B A D over D B A A B D in one n-well on vdd, g2 (M2A to M2D) on metal 2 along the channel and g1 (M1A to M1D) on metal 4, both entering from the input chopper on the left |
| input chopper | four switches of four 5 µm fingers, each in its own ring, in two rows left of the quad's ring: MIA1 and MIB1 on g1 over MIB2 and MIA2 on g2, inn on the left column's middle drains and inp on the right one's. The drains face the gap between the rows, where inn and inp cross on metal 2 from one switch to the other, and the sources run on each row's outer track to the exit column 1.5 µm left of the quad's n-well, where g1 rises to metal 4. A half turn about the group's centre swaps inn with inp and g1 with g2 and keeps cha and chb, and the cha (metal 3) and chb (metal 4) lines cross the gap through the centre as half-turn images of themselves. The four rings are joined on metal 1 and reach the cascodes' ring by a metal 1 lead |
| tail | M5A and M5B on either side of the quad's axis, in the quad's n-well |
| cascodes | MC3 left and MC4 right of the axis, 22 fingers each with a source at both ends, in one p+ ring between the quad and the mirror, each device's drains on a metal 1 track of its own that meets the d3 or d4 riser |
| mirror | one row D A B B A A B B A A B B A D, six fingers each for M3 and M4, the end dummies on n2 |
| folding sources | one row A A B B B B A A (A = MB3 on d3, B = MB4 on d4) in its own n-well below the mirror, with vdd on the even columns, so that d3 and d4 have two drain columns each |
| output chopper | four switches of four 5 µm fingers in the boosters' row, each in its own ring, MOA3 and MOB3 left of the boosters' ring and MOB4 and MOA4 right, mirror images about the axis. The inner switches (MOA3, MOB4) are on ng and drop on metal 2 to the mirror's gate line, and the outer ones (MOB3, MOA4) are on n1, which runs on metal 4 under the row to M6's gate line. Each side's drains share one metal 2 track to that side's riser. cha and chb run on metal 4 above the row, come down the left side from the input chopper and reach the gate joins on metal 3. Each ring drops on metal 1 to the mirror's ring |
| d3 and d4 | metal 3 risers 1.4 µm outside the boosters' ring, from the cascodes' drain tracks past the boosters' drains, the output chopper and the mirror to the folding sources. Both run down to the lower drain track (d4's), so each crosses the other's track |
| second stage | M6 beside the mirror in the same orientation, M7 in its own n-well row above the quad |
| nulling resistor | the nine segments as one nine-finger device in a deep n-well, its p+ ring on n1 and its n+ ring on vdd, MG1 to MG3 below it |
| Cc | four cap_mim_m3_1 units of 17 µm, 1.2 µm apart, with their metal 3 bottom plates joined on out across the gaps. The top row C1 C2 is one generated row, joined on cz above the array. C3 (left) and C4 (right) are generated one by one with their tops level (C4's side is the variable cc4_side), and each drops on metal 4 from its plate's centre to its switch. Units generated with one row have no metal 4 bottom-plate risers, so the rows are joined on metal 3 only. The join between the columns runs down to C4's bottom, where it meets out's riser |
| Cc switches | two rows under the array, every device in its own ring. The first row, 2.1 µm under the bottom plates, holds MS3 left and MS4 right of out's metal 3 riser (20 fingers of 10 µm), with cz on the odd columns and cz3 or cz4 on the even ones. Their gate contacts alternate top and bottom (the generator forces this at L = 0.15 µm, at a finger pitch of 0.48 µm) and are joined outside the ring through its open corners. cz runs along their top tracks on metal 2 and on metal 4 to the segments' first drain column, clear of inn and n0. The second row, 0.7 µm lower, holds MD3 and MD4 (10 fingers of 10 µm, every column on cz) on either side of the riser under the inner halves of MS3 and MS4, joined by two metal 2 links to a short cz track over the switch's inner odd columns. Under the outer halves sit the park gates, MK3 over MKP3 and MK4 over MKP4, with cz3 or cz4 on the outer contacts and out on the inner ones, led on metal 3 to the riser. MK takes cc3_b or cc4_b from the dummy's gate join and MKP takes cc3 or cc4 from the switch's. MKP's n+ ring is level with the quad's ring bottom side and reaches it on metal 1 (MKP3) or metal 4 (MKP4). MS's and MK's rings reach vss through MD's ring, which drops onto M6's ring |

Every group has its own guard ring. Every port is labelled on metal (cc3 and cc4 on metal 3 under the switches' gate joins, cc3_b and cc4_b under the dummies', cha and chb on their metal 4 lines down the left side), and n0, n1, n2, ng, g1, g2, d3, d4, tail, cz, cz3 and cz4 carry labels too, so that benches can probe them on the extraction.

The choppers' finger width and count are set at the top of the script (ich_w, ich_nf, och_w, och_nf), and the counts must be even, because the drains sit on the odd columns. The choppers can grow without moving anything else. The output chopper drawn at W = 32 µm (four fingers of 8 µm) and at W = 40 µm (eight fingers of 5 µm), the latter with the input chopper at four fingers, passed DRC, and LVS differed from the schematic only in the switch sizes. The row's height is set by the boosters, so a wider output switch should take more fingers rather than wider ones.

## Extracted wiring

The figures are from build/extracted/jiabuf_opamp.spice, written by `signoff extract signoff/jiabuf_opamp.toml jiabuf_opamp` with both choppers drawn and the input chopper at four fingers (`signoff run` keeps its own copy under build/signoff/, and the table was read from the copy of the sign-off run of the drawn core), summed over each net's coupling capacitors.

| Net | Wiring capacitance | Largest parts |
|---|---|---|
| inn | 8.5 fF | g1 3.4 fF, g2 3.4 fF, cha 0.6 fF |
| inp | 8.5 fF | g2 3.5 fF, g1 3.4 fF, cha 0.6 fF |
| g1 | 45.3 fF | n0 12.7 fF, tail 10.5 fF, vss 4.5 fF |
| g2 | 44.9 fF | n2 12.3 fF, tail 10.8 fF, vdd 5.0 fF |
| n0 | 75.2 fF | vdd 13.8 fF, vss 13.6 fF, g1 12.7 fF |
| n2 | 77.2 fF | vss 15.9 fF, vdd 13.8 fF, g2 12.3 fF |
| ng | 67.5 fF | vss 41.3 fF, n2 7.4 fF, n0 7.3 fF |
| d3 | 39.6 fF | vbb 9.4 fF, n0 6.7 fF, vss 6.1 fF |
| d4 | 40.1 fF | vbb 9.5 fF, n2 6.7 fF, vss 6.3 fF |
| n1 | 160.9 fF | vdd 48.4 fF, vss 37.8 fF, cz 28.6 fF |
| out | 320.9 fF | vdd 76.9 fF, cz 56.9 fF, vbp 53.3 fF |
| cz | 190.9 fF | out 56.9 fF, cz3 33.9 fF, cz4 33.9 fF |
| cz3 | 71.1 fF | cz 33.9 fF, out 27.5 fF, vss 4.7 fF |
| cz4 | 71.6 fF | cz 33.9 fF, out 28.7 fF, vss 4.3 fF |

The quad's gate wiring, 33.5 fF on inn and 33.2 fF on inp before the choppers, is now on g1 and g2. The input chopper drawn at two fingers added about 8 fF to each: 3.2 fF more to vss, mostly from the source columns and tracks beside and over the switches' rings, 1.7 fF to each of inn and inp between the source and drain columns, and 1.2 fF to cha and chb. inn and inp kept only the gap crossing and the middle drain columns, 4.6 fF each. At four fingers, as drawn now, inn and inp carry 8.5 fF each, nearly all of it to g1 and g2 between the source and drain columns, and g1 and g2 carry 45.3 fF and 44.9 fF. The junctions on inn, four drain columns of 5 µm (6.6 µm² and 43 µm of edge as extracted), are in the device lines and are simulated, but they are not in the wiring figure. The divider sees inn, its junctions and, through the switch that is on, g1 or g2, about 50 fF of wiring in all against 33.5 fF on inn before the choppers. The two inputs agree within 0.1 fF, and g1 and g2 differ by the 0.4 fF that the quad's two gate lines differed by before.

ng fell from 81.1 fF to 67.5 fF and n1 from 178.4 fF to 160.9 fF, because the cascodes' drains, the boosters' drains and the folding sources' drains moved to d3 and d4. In either state one of d3 and d4 joins ng and the other n1, so the mirror's gate node carries about 103 fF of wiring and the first stage's output about 197 fF. d3 and d4 differ by 0.4 fF, of which 0.2 fF is rzen's metal 4 line to the boosters' gates, which crosses the right side of the row only. The Cc switches' nets and out are unchanged by the choppers.

The 113 fF from cz, cz3 and cz4 to out, nearly all of it from the top plates, still adds about 4.7% to Cc, split as 56.9 fF on cz and 27.5 fF and 28.7 fF on cz3 and cz4, so that each part switches with its unit. With C4 at 19 µm cz4's part grew to 35.1 fF, nearly in proportion to the plate's area. Nearly all of the 33.9 fF from cz to cz3 or cz4 lies between the switch's interleaved source and drain columns (about 1.5 fF for each of the 20 column pairs). It is shorted while the switch is on, and while the switch is off the park gate holds the plate on out, so that it lies between cz and out in parallel with C1 and C2. n2 carries 2 fF more than n0, because M4's end fingers share their drains with the dummies. The 53 fF from out to vbp is the wiring part of the coupling that the design note *Output step disturbs the vbp line* describes.

With the input chopper at two fingers and C4 at 17 µm, the loop bench on the extraction (`signoff sim signoff/jiabuf.toml loop --corner tt --at fast=0,1`) gave pm_fast 61.2° at fc 10.4 MHz and 66.1° at 2.05 MHz in the monitoring mode, with inn_wiring_ff 4.6 fF. The schematic gave 62.2° and 67.3° (the same run with `--schematic`). In the monitoring mode the two chop states differed by 0.2° on that extraction (66.1° and 66.3°, `--at fast=0 --at chop=0,1`). On the core as it was before the choppers the same two runs gave 62.6° extracted and 63.4° on the schematic, so the gap between extraction and schematic grew from 0.8° to 1.0°. At fs_hot_low in the fast mode pm_fast was 53.6° on the extracted core and 54.7° on the schematic (one loop run each), under the 55° row, and before the choppers it was 56.0° extracted and 56.9° on the schematic.

With the input chopper at four fingers and C4 at 17 µm, the sign-off run gives pm_fast 55.2° at fs_hot_low, and the rz rows hold at every corner (figures in the README's results). The design note *Chopped input in the monitoring mode* gives the phase margin of each trial on this core.

The slew boosters, the Cc switches, their dummies and the park gates were drawn before the choppers. Before the boosters n0 carried 59.4 fF, n2 61.7 fF, ng 75.0 fF, n1 169.0 fF and out 312.5 fF, the difference being mostly the boosters' wells to the substrate and the longer risers past their row (design note *Falling output edge in the monitoring mode*). The switches added 0.5 fF to n1 (177.8 fF with the boosters alone), where the cz line crosses n1's riser and the segments' n1 track, and left inn, n0, n2 and ng as they were. The second row (dummies and park gates) left inn, n0, n2 and ng unchanged again and added 0.1 fF to n1. It added 16.9 fF to cz, nearly all on the dummies themselves: 7.2 fF from their columns to their own gate lines on cc3_b and cc4_b (the switches' columns carry 3.7 fF each to cc3 and cc4 in the same way), 6.5 fF to vss, 1.1 fF to out and 0.6 fF to each of cz3 and cz4. cz's coupling to vdd rose from 0.75 fF to 1.24 fF because MKP4's vdd line crosses the dummies on metal 4 (an extraction with that line left out gave 0.75 fF). out gained 7.4 fF, mostly from the park gates' metal 3 out lines in the second row (2.6 fF more to vss and 1.3 fF more to vdd), and cz3 and cz4 gained 2.2 fF each. With input units of W = 25.5 µm the quad's gate wiring on inn was 27.7 fF, and it rose to 33.5 fF with the taller units of W = 34 µm, above the 30 fF budget of the design review (DR18). Cf was retuned on the extracted core instead, and the loop bench prints the inn figure beside the phase margin.

## Failures met while drawing

1. The generator's guard ring with contacts on all four sides broke contact spacing at the corners, where the contact strips meet. The drawn rings now run their metal 1 through the corners and keep contacts off them.
2. A metal 4 strip across the middle of the MIM array, meant to join the top plates, crossed the bottom-plate risers on out, so cz was shorted to out and LVS found no capacitor. The top plates are joined above the array.
3. The two contacts of a 0.15 µm switch sit 0.44 µm apart, so via landings side by side broke the metal 1 spacing. They are staggered 0.2 µm up and down.
4. With only the outer ring, the quad's inner diffusion lay more than 15 µm from an n-tap (latch-up rule). Tap lines run on both sides of the quad.
5. A vdd strap between two rings ran on by half its width into M7's gate line and shorted vdd to vbp. Straps end on the ring's centre line.
6. The left tail half's vdd track was drawn only outward from its first column, which left one source floating and LVS counted the pfets wrong.
7. MG2's n-well was 4.3 µm from the deep n-well against 4.5 µm. Once it moved, its vdd via fell outside the deep n-well's ring and left its body floating, so it now reaches the ring by an L-shaped route.
8. Listing the new ports vcn and vbb in the configuration was not enough: `signoff extract` refused them until each was labelled on a drawn shape of the top cell.
9. Moving the mirror's vss track between n0 and n2 to balance their capacitance made the gap larger (45.2 fF against 47.9 fF), because n2's riser grew and ran beside the gate contacts on ng. The order n0, n2, vss stays.
10. Wider input units (W = 25.5 µm, L = 2 µm) narrowed the quad's ring while the cascode row grew, so the input and vcn ports' column fell inside the cascode ring and left a metal 3 stub under the area rule. The port column is now placed 1.5 µm left of whichever ring is wider.
11. The same resize moved M6 8.5 µm lower, and the metal 1 link from MG1's and MG3's rings to M6's ring, drawn at a fixed height, ended in empty space, so MG3's source reached vss only through the substrate. A drop now runs down M6's ring side to meet the link at any height.
12. The clamps MK3 and MK4 first reached vss only through the substrate. Their generator call, like MG's, asks for no contacts on the ring's bottom side, and the metal 1 of that side does not meet the sides' metal at the corners, so a drop from the bottom side to the vss line joined only metal to metal. The drop now leaves from the contacted outer side, where the source is tied to the ring.
13. The same drop ran on by half its width past the bottom side's centre line, into the ring, and its end came within 0.14 µm of the side's metal 1 corner to corner (met1.2). The rings' drops now end on the centre line of the side they leave.
14. Port labels on the centre of a gate's via stack were moved by Magic from metal 3 to via 2. Each gate stack has a 1 µm metal 3 tail, and the port label sits on the tail off the via.
15. The dummies MD3 and MD4 have every column on cz, and one via on each column along a single track put the via landings 0.48 µm apart, which broke the metal 1 spacing (met1.2). The vias now alternate between two metal 2 tracks 1.2 µm apart, as the switches' do between cz and cz3 or cz4.
16. MK3 and MK4 now take their gate from the top contact, next to the dummy's top gate line, so the bottom contact was left alone below the metal 1 area rule (met1.6). It gets the same small metal 1 patch as the unused top contacts of the other short switches.
17. The chopper switches' rings are 7.1 µm tall, and with metal 1 over 80% of their sides, as on the Cc switches, the gate lines that leave through the corners came within 0.14 µm of the sides' metal 1 (met1.2). The choppers' rings keep the side metal to the middle half.
18. A via 3 on the n1 line, centred off the 5 nm grid, was rounded to 0.315 µm, under the kit's minimum of 0.32 µm. The kit's via procedure then drew nothing and only printed a message, so the output chopper's n1 switches were left open and LVS failed. The via helper now lays the via's size off from its rounded centre.
19. With C4 at 19 µm, 2 µm lower than C3, out's metal 3 riser between the columns ran 0.3 µm beside C4's bottom plate below C3, which broke the wide-metal spacing (met3.3d) and left the riser 0.5 µm from C4's MIM layer (capm.11). The join between the columns now runs down to C4's bottom, so the riser and the plate are one shape there.
