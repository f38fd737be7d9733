fbcmp_offset: feedback comparator trip point at DC, for mismatch samples
* bias block from a 1 uA IBIAS source gives NB. VREF1 0.500 V through 10 kohm,
* FB from a low-impedance source, ACT high. FB is swept down from FB/3 =
* VREF1 + 15 mV to VREF1 - 15 mV in 0.1 mV steps at FB (0.033 mV at FB/3),
* once with BOOST low and once high; the trip is the FB where SET crosses
* VDD/2. Offset: VREF1 - FB_trip/3 in mV at FB/3, positive when SET rises
* below VREF1. Divider, pair, mirror and later stages all carry their draws.
* Run with samples: one run is one draw (fixed seeds).
.include ../cells/bias.sp
.include ../cells/fbcmp.sp

VDD vdd 0 {vdd}
IB  vdd ibias 1u
Vact act 0 {vdd}
Vbst bst 0 0
Vref vref_s 0 0.5
Rref vref_s vref 10k
VFB fb 0 1.5

Xb ibias act nb vdd 0 bias
Xc fb vref act bst nb set vdd 0 fbcmp

.control
set num_threads=1
op
let vddv = v(vdd)
let halfv = vddv/2
set vdd_v = "$&vddv"
set half_v = "$&halfv"
* BOOST low
dc VFB 1.545 1.455 -0.0001
let trip = -1
meas dc trip find v(fb) when v(set)=$half_v rise=1
if trip < 0
  echo "error: SET did not rise in the sweep, BOOST low"
  quit 1
end
let x = (0.5 - trip/3)*1000
set offset_idle = "$&x"
* BOOST high
alter Vbst dc = $vdd_v
dc VFB 1.545 1.455 -0.0001
let trip = -1
meas dc trip find v(fb) when v(set)=$half_v rise=1
if trip < 0
  echo "error: SET did not rise in the sweep, BOOST high"
  quit 1
end
let x = (0.5 - trip/3)*1000
echo "offset_mv = $offset_idle"
echo "offset_boost_mv = $&x"
.endc
.end
