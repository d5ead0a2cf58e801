# Drawing the op-amp core

## Design

jiabuf_opamp is drawn by layout/jiabuf_opamp.tcl, which places the kit's device generators and draws the wiring between them. `make layout` writes build/layout/jiabuf_opamp.gds in about a second, and signoff/jiabuf_opamp.toml checks it with DRC, LVS and the openloop bench on the extraction. The cell is about 110 µm by 91 µm (10021 µm²).

| Group | Arrangement |
|---|---|
| input quad | two rows D A B B A D over D B A A B D in one n-well on vdd, inp on metal 2 along the channel and inn on metal 4, both entering from the left |
| tail | M5A and M5B on either side of the quad's axis, in the quad's n-well |
| mirror | one row D A B B A A B B A A B B A D, six fingers each for M3 and M4, the end dummies on n1 |
| second stage | M6 beside the mirror in the same orientation, M7 in its own n-well row above the quad |
| nulling resistor | the nine segments as one nine-finger device in a deep n-well, its p+ ring on n1 and its n+ ring on vdd, MG1 to MG3 below it |
| Cc | four cap_mim_m3_1 units of 15.5 µm, metal 3 bottom plates joined on out |

Every group has its own guard ring. Every port is labelled on metal, and n0, n1, tail and cz carry labels too, so that benches can probe them on the extraction.

## Extracted wiring

The figures are from build/extracted/jiabuf_opamp.spice, written by `signoff run signoff/jiabuf_opamp.toml`, summed over each net's coupling capacitors.

| Net | Wiring capacitance | Largest parts |
|---|---|---|
| inn | 26.3 fF | n0 7.9 fF, tail 6.4 fF, vdd 5.8 fF |
| n0 | 76.3 fF | vss 42.1 fF, n1 11.7 fF |
| n1 | 181 fF | vdd 56 fF, vss 36 fF, cz 28 fF |
| out | 289 fF | cz 93 fF, vdd 76 fF, vbp 53 fF |

inn stays within the 30 fF that the phase margin at the input-bottom corner allows. The 93 fF from cz to out adds about 4.6% to Cc.

## Failures met while drawing

1. The generator's guard ring with contacts on all four sides broke contact spacing at the corners, where the contact strips meet. The drawn rings now run their metal 1 through the corners and keep contacts off them.
2. A metal 4 strip across the middle of the MIM array, meant to join the top plates, crossed the bottom-plate risers on out, so cz was shorted to out and LVS found no capacitor. The top plates are joined above the array.
3. The two contacts of a 0.15 µm switch sit 0.44 µm apart, so via landings side by side broke the metal 1 spacing. They are staggered 0.2 µm up and down.
4. With only the outer ring, the quad's inner diffusion lay more than 15 µm from an n-tap (latch-up rule). Tap lines run on both sides of the quad.
5. A vdd strap between two rings ran on by half its width into M7's gate line and shorted vdd to vbp. Straps end on the ring's centre line.
6. The left tail half's vdd track was drawn only outward from its first column, which left one source floating and LVS counted the pfets wrong.
7. MG2's n-well was 4.3 µm from the deep n-well against 4.5 µm. Once it moved, its vdd via fell outside the deep n-well's ring and left its body floating, so it now reaches the ring by an L-shaped route.
