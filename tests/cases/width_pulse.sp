* width_pulse.sp    Known pulse on disc_out for the pulse width
* One pulse from start for width on a supply of 1.8 V, with 2 ns edges.

.param start=300n width=150n
Vsup vdd 0 1.8
Vdisc disc_out 0 pwl(0 0 {start} 0 {start + 2n} 1.8 {start + width} 1.8 {start + width + 2n} 0)

.control
set width_from = 100n
set width_to = 1000n
tran 0.2n 1000n 0 0.2n
source benches/include/width.ngs
echo width = $width
echo width_pulses = $width_pulses
.endc
.end
