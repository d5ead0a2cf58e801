# Nulling resistor does not track gm6 over corners

## Failure

The own row rz_gm6 asks for Rz·gm6 between 0.8 and 1.25 in both modes at every corner. The rz bench (DC operating point, schematic) gives 0.75 at ss_cold and 1.44 at ff_hot in the monitoring mode. The fast mode stays inside the row, from 0.90 to 1.19. At tt the figure is 1.06 in the monitoring mode and 1.05 in the fast mode.

## Cause

gm6 follows iref closely over the corners (2.9 µA at ss_cold, 4.0 µA at tt, 5.8 µA at ff_hot), because M6 runs in weak to moderate inversion, where gm6 is near I6/(n·Ut). A triode segment in moderate or strong inversion has a conductance near µCox·(W/L)·Vov, and the fixed top diode gives it an overdrive that follows the square root of its current over µCox. The segment therefore moves far less than gm6, so Rz·gm6 is low where the mobility is high and the current low (ss_cold) and high where the mobility is low and the current high (ff_hot). In the fast mode M6 is nearer strong inversion and follows the same law as the segments, which is why that mode tracks.

A segment in weak inversion would follow I/Ut like M6. At L = 0.5 µm that needs segments of about 1 pF of gate each. At L = 0.15 µm the sizes are practical, but drain-induced barrier lowering gives the top diode, at VDS = VGS, a lower threshold than the segments at VDS = 0, and the difference enters the conductance through exp(-ΔVT/(n·Ut)), which moves with temperature.

## Attempts

Every figure below is the spread of Rz·gm6 (largest over least, both modes, four corners) from the rz bench on a copy of the netlist, schematic. The row allows 1.56.

1. First cut. Top diode nfet_01v8 W = 0.42 µm, L = 0.5 µm at a fixed 2 µA, segments W = 18.6 µm, M6 W = 800 µm. Range 0.63 to 1.49, spread 2.35.
2. M6 at W = 340 µm and the replica MBOT at M6's density, which moved the bottom of the replica to V(n1). Range with the first top diode 0.46 to 1.08, spread 2.36. The density fix does not touch the tracking.
3. Top diode towards weak inversion. Widths 0.42, 1.5, 4, 10 and 25 µm at L = 0.5 µm gave spreads of 2.36, 1.91, 1.71, 1.48 and 1.53, with segment widths growing in proportion to keep Rz·gm6 near 1 at tt (up to about 160 µm each at 10 µm, 6 pF of gate for nine segments in the fast mode). The same at L = 0.15 µm for the top diode and the segments gave 3.40, 1.62, 1.57 and 2.10. A beta multiplier in weak inversion (nfet units of W = 20 or 40 µm at L = 1 µm, R_B retrimmed for 4 µA) gave 1.75 to 2.55, because iref then follows T/R_B and widens the spread of I6.

The design keeps the top diode at W = 1.5 µm, L = 0.5 µm and segments of W = 25 µm, which gives the range 0.75 to 1.44 (spread 1.92) and keeps the segment gate load small. The monitoring mode has phase margin to spare at the ends of that range (68.7° at least over the corners, loop bench), so the miss costs no locked row today.

## Fix

A servo in jiabuf_mirrors now drives vrz, so at mid-scale output the tracking no longer depends on the inversion level of either device. The fixed-overdrive replica (MP2, MTOP, MBOT, MP3) is gone.

- MVA is M6 at 1/49 of its width and its length (nfet_01v8_lvt, W = 7 µm, L = 1 µm), diode-connected at n1r and fed from vbp by MVP3, so it runs at M6's current density in both modes and V(n1r) follows V(n1).
- A mode-independent current ix of 1.1 µA (MVPX on vbr into n1r, MVNX on iref out of rzp) flows through a chain of twelve segment units MVR0 to MVR11 (nfet_01v8, W = 7 µm, L = 0.5 µm, gates on vrz, one p-well on rzp). The chain drops dv = ix/G.
- MVB, a copy of MVA with its gate at rzp, pulls vrz down through the cascode MVC against MVPL, which carries half of MVP3's current. The loop settles where gm·dv equals half of MVA's current, so the chain's conductance is held at a fixed multiple of gm of MVA, and one segment's conductance at gm6.
- vrz's 8.7 pF is the servo's only slow pole.

The chain's units are 7 µm wide because the kit's nfet_01v8 bins change at W = 7 µm. A scan of G/W at VDS = 2 mV against the 25 µm segment over ten process and temperature points gave 0.95 to 1.00 for W = 7 µm, 0.88 to 0.99 for 4.5 µm and 0.51 to 1.21 for 0.56 µm, so a narrow replica would not track.

The replica pair is at M6's length. A first cut with MVA and MVB at L = 4 µm and the same W/L put V(n1r) 25 mV below V(n1) in the monitoring mode (0.417 against 0.442 V at tt) and gave Rz·gm6 of 2.49, and at L = 2 µm with the chain re-centred the fast mode spread from 0.84 (ff_hot_low) to 1.08 (ss_cold) against 0.91 to 1.05 at L = 1 µm. These cuts were run on a scratch copy of the netlist at every corner and crossing.

ix is mode-independent while MVA's current scales with the mode, so the servo's target ratio steps by k = 8 between the modes and the segment count steps by nine. The two modes are centred together by the chain's length. Twelve units gave the best centring; ten and eleven units put the monitoring mode at 1.06 and 1.09 at tt and 1.19 and 1.24 at fs_hot.

## Result

The rz bench with the op-amp core extracted (`signoff sim signoff/jiabuf.toml rz` at each corner, and `signoff sim crossings/jiabuf.crossings.toml rz --samples 0` at each crossing) gives these figures.

| Mode | Locked corners | Crossings |
|---|---|---|
| monitoring | 0.888 (ss_cold) to 1.143 (fs_hot_low) | 0.891 (sf_cold) to 1.152 (fs_hot) |
| fast | 0.958 (ff_hot) to 1.045 (ss_hot) | 0.912 (sf_cold) to 1.036 (fs_hot) |

Mismatch moves the figure as much as it did before. A 50-sample run at tt with the core extracted (`signoff sim signoff/jiabuf.toml rz --corner tt --samples 50 --at fast=0`, and the same with fast=1) gives a sigma of 0.113 (monitoring) and 0.101 (fast), against 0.100 for the fixed-overdrive replica in the monitoring mode. The MVA and MVB pair (about 8% of dv) and the ratio of MVP3 to MVPL dominate. The row holds the nominal figure at each corner, and the loop bench's phase margin is what the mismatch finally moves.

At a mode edge the servo follows slowly, because vrz moves only by the difference of MVB's and MVPL's currents into 8.7 pF. In the modechange deck with the edges 14 µs apart, the segments' gate drive vrz − V(n1) at tt is 722 mV in the monitoring mode and 691 mV in the fast mode. After the edge into the fast mode it dips to 667 mV and is back within 5 mV in 2 µs. After the edge into the monitoring mode it jumps to 791 mV, because n1 falls with the mode faster than vrz, and it takes about 4 µs to come within 16 mV and 9 µs to settle (ss_cold: 805 mV, the same times). For those microseconds one segment is about a third stronger than gm6, so Rz·gm6 is near 0.75, which the monitoring mode ran at over the whole of ss_cold before the servo with its phase margin above 64°. The sequence bench's acquisitions, which start 1 µs after each edge, hold their row. The servo bench settles a small step to 2% in 1.1 to 1.9 µs (fast) and 6.6 to 10.3 µs (monitoring) with no overshoot at any corner or crossing.

The servo draws 2.81 µA in the monitoring mode and 13.5 µA in the fast mode at tt (supply bench shares). Its planted fault servo_input_on_replica puts MVB's gate on n1r and is caught by rz_gm6.
