* capacitor array alone: each bit's capacitance to the top plate, at 1, 2 and 3 MHz

* top plate driven, every bottom plate and vss held at ground
vtop top 0 dc 0.9 ac 1
vb9 b9 0 0
vb8 b8 0 0
vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vvss vss 0 0
xdut top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vss sar_cdac

* one kit unit at the same corner, the size of every unit and of the dummy
vunit unit_top 0 dc 0.9 ac 1
vunitb unit_bottom 0 0
xunit unit_top unit_bottom sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

.control
ac lin 3 1meg 3meg
let omega = 2 * pi * real(frequency)
foreach net b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vss unitb
  let c_$net = imag(i(v$net)) / omega
end
set wr_singlescale
set wr_vecnames
wrdata cdac.txt c_b9 c_b8 c_b7 c_b6 c_b5 c_b4 c_b3 c_b2 c_b1 c_b0 c_vss c_unitb
.endc
.end
