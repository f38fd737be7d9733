blk_bias: bias diode, NB settling and disable
* IBIAS is a 1 uA source from VDD. NB carries the gates of 40 unit mirrors
* (the blocks' load), their drains on a separate supply so that VDD counts
* the bias block alone. ACT low until 5 us, then high.
.include ../cells/bias.sp

VDD vdd 0 {vdd}
IB  vdd ibias 1u
Vact act_s 0 PULSE(0 {vdd} 5u 1n 1n 1 2)
Ract act_s act 50
Cact act 0 2f

Xdut ibias act nb vdd 0 bias

* NB load: 40 unit mirrors of the other blocks
Vld vld 0 1
XL vld nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 m=40
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

.control
set num_threads=1
save v(nb) v(ibias) i(VDD)
tran 5n 15u
meas tran nb_off avg v(nb) from=4u to=4.9u
meas tran pin_off avg v(ibias) from=4u to=4.9u
meas tran nb_fin avg v(nb) from=14u to=15u
meas tran pin_on avg v(ibias) from=14u to=15u
meas tran idd avg i(VDD) from=14u to=15u
meas tran nb_max max v(nb) from=5u to=15u
let lo = 0.99*nb_fin
let hi = 1.01*nb_fin
meas tran t_lo when v(nb)=lo rise=1 from=5u
let t_set = t_lo
if nb_max > hi
  meas tran t_hi when v(nb)=hi fall=last from=5u
  let t_set = t_hi
end
let ovs = (nb_max - nb_fin)*1000
if ovs < 0
  let ovs = 0
end
let ts_us = (t_set - 5u)*1e6
let extra_ua = (-idd - 1u)*1e6
if extra_ua < 0
  let extra_ua = -extra_ua
end
echo "nb_v = $&nb_fin"
echo "ibias_pin_v_on = $&pin_on"
echo "ibias_pin_v_off = $&pin_off"
echo "nb_off_v = $&nb_off"
echo "bias_extra_ua = $&extra_ua"
echo "t_settle_nb_us = $&ts_us"
echo "nb_overshoot_mv = $&ovs"
.endc
.end
