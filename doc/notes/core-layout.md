# Drawing the op-amp core

## Design

jiabuf_opamp is drawn by layout/jiabuf_opamp.tcl, which places the kit's device generators and draws the wiring between them. `make layout` writes build/layout/jiabuf_opamp.gds in about a second, and signoff/jiabuf_opamp.toml checks it with DRC, LVS and the openloop bench on the extraction. The cell is 123.8 µm by 136.3 µm (16876 µm²) with the slew boosters' row and the Cc switches, and was 123.8 µm by 124.7 µm (15430 µm²) before the boosters. The switches, their channel-charge dummies and the park gates fit in the free space under the Cc array and leave the size unchanged.

| Group | Arrangement |
|---|---|
| input quad | two rows D A B B A D over D B A A B D in one n-well on vdd, inp on metal 2 along the channel and inn on metal 4, both entering from the left |
| tail | M5A and M5B on either side of the quad's axis, in the quad's n-well |
| cascodes | MC3 left and MC4 right of the axis, 22 fingers each with a source at both ends, in one p+ ring between the quad and the mirror |
| mirror | one row D A B B A A B B A A B B A D, six fingers each for M3 and M4, the end dummies on n2 |
| folding sources | one row B A A B B A A B (A = MB3, B = MB4) in its own n-well below the mirror, MB3 on the inner drain columns so that ng has two and n1 three |
| second stage | M6 beside the mirror in the same orientation, M7 in its own n-well row above the quad |
| nulling resistor | the nine segments as one nine-finger device in a deep n-well, its p+ ring on n1 and its n+ ring on vdd, MG1 to MG3 below it |
| Cc | four cap_mim_m3_1 units of 17 µm, metal 3 bottom plates joined on out; the generator's column join of the top plates is off (tconnect 0), the top row C1 C2 is joined on cz above the array, the bottom row's C3 (left) and C4 (right) each drop on metal 4 to their switch |
| Cc switches | two rows under the array, every device in its own ring. The first row, 1.5 µm under the array, holds MS3 left and MS4 right of out's metal 3 riser (20 fingers of 10 µm), with cz on the odd columns and cz3 or cz4 on the even ones. Their gate contacts alternate top and bottom (the generator forces this at L = 0.15 µm, at a finger pitch of 0.48 µm) and are joined outside the ring through its open corners. cz runs along their top tracks on metal 2 and on metal 4 to the segments' first drain column, clear of inn and n0. The second row, 0.7 µm lower, holds MD3 and MD4 (10 fingers of 10 µm, every column on cz) on either side of the riser under the inner halves of MS3 and MS4, joined by two metal 2 links to a short cz track over the switch's inner odd columns. Under the outer halves sit the park gates, MK3 over MKP3 and MK4 over MKP4, with cz3 or cz4 on the outer contacts and out on the inner ones, led on metal 3 to the riser. MK takes cc3_b or cc4_b from the dummy's gate join and MKP takes cc3 or cc4 from the switch's. MKP's n+ ring is level with the quad's ring bottom side and reaches it on metal 1 (MKP3) or metal 4 (MKP4). MS's and MK's rings reach vss through MD's ring, which drops onto M6's ring |

Every group has its own guard ring. Every port is labelled on metal (cc3 and cc4 on metal 3 under the switches' gate joins, cc3_b and cc4_b under the dummies'), and n0, n1, n2, ng, tail, cz, cz3 and cz4 carry labels too, so that benches can probe them on the extraction. ng runs on one metal 3 line on the axis from MC3's drains through the mirror's gate line to MB3's drains.

## Extracted wiring

The figures are from build/extracted/jiabuf_opamp.spice, written by `signoff extract signoff/jiabuf_opamp.toml jiabuf_opamp` (`signoff run` keeps its own copy under build/signoff/), summed over each net's coupling capacitors.

| Net | Wiring capacitance | Largest parts |
|---|---|---|
| inn | 33.5 fF | n0 12.7 fF, tail 10.5 fF, vdd 4.2 fF |
| n0 | 74.6 fF | ng 14.6 fF, vdd 13.8 fF, vss 13.6 fF |
| n2 | 76.5 fF | vss 15.8 fF, vdd 13.8 fF, inp 12.3 fF |
| ng | 81.1 fF | vss 41.6 fF, n0 14.6 fF, vbb 8.9 fF |
| n1 | 178.4 fF | vdd 54.5 fF, vss 40.3 fF, cz 28.6 fF |
| out | 321.4 fF | vdd 76.9 fF, cz 57.0 fF, vbp 53.3 fF |
| cz | 190.9 fF | out 57.0 fF, cz3 33.9 fF, cz4 33.9 fF |
| cz3 | 71.1 fF | cz 33.9 fF, out 27.5 fF, vss 4.7 fF |
| cz4 | 71.6 fF | cz 33.9 fF, out 28.7 fF, vss 4.3 fF |

The table is taken with the slew boosters, the Cc switches, their dummies and the park gates drawn. Before the boosters n0 carried 59.4 fF, n2 61.7 fF, ng 75.0 fF, n1 169.0 fF and out 312.5 fF, the difference being mostly the boosters' wells to the substrate and the longer risers past their row (design note *Falling output edge in the monitoring mode*). The switches added 0.5 fF to n1 (177.8 fF with the boosters alone), where the cz line crosses n1's riser and the segments' n1 track, and left inn, n0, n2 and ng as they were. The second row (dummies and park gates) left inn, n0, n2 and ng unchanged again and added 0.1 fF to n1. It added 16.9 fF to cz, nearly all on the dummies themselves: 7.2 fF from their columns to their own gate lines on cc3_b and cc4_b (the switches' columns carry 3.7 fF each to cc3 and cc4 in the same way), 6.5 fF to vss, 1.1 fF to out and 0.6 fF to each of cz3 and cz4. cz's coupling to vdd rose from 0.75 fF to 1.24 fF because MKP4's vdd line crosses the dummies on metal 4 (an extraction with that line left out gave 0.75 fF). out gained 7.4 fF, mostly from the park gates' metal 3 out lines in the second row (2.6 fF more to vss and 1.3 fF more to vdd), and cz3 and cz4 gained 2.2 fF each.

inn was 27.7 fF with input units of W = 25.5 µm and rose to 33.5 fF with the taller units of W = 34 µm, above the 30 fF budget of the design review (DR18). Cf was retuned on the extracted core instead, and the loop bench prints the inn figure beside the phase margin. The 113 fF from cz, cz3 and cz4 to out, nearly all of it from the top plates, still adds about 4.7% to Cc, now split as 57.0 fF on cz and 27.5 fF and 28.7 fF on cz3 and cz4, so that each part switches with its unit. Nearly all of the 33.9 fF from cz to cz3 or cz4 lies between the switch's interleaved source and drain columns (about 1.5 fF for each of the 20 column pairs). It is shorted while the switch is on, and while the switch is off the park gate holds the plate on out, so that it lies between cz and out in parallel with C1 and C2. n2 carries 2 fF more than n0, because M4's end fingers share their drains with the dummies. The 53 fF from out to vbp is the wiring part of the coupling that the design note *Output step disturbs the vbp line* describes.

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
