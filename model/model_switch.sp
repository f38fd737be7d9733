model_switch: power switch on-resistance and body diodes at the corner's VIN
* ============================================================================
* model_switch.sp  switch on-resistance and body diodes for the model
* ============================================================================
* Operating points only. Each switch carries a bench current with its gate
* fully driven (PG at 0, NG at VIN) for its on-resistance, straps included,
* then with its gate off for its body diode at two currents, fitted by the
* model as a fixed drop plus a resistance.

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

VIN vin 0 {vin}
VPGON pgon 0 0
VNGON ngon 0 {vin}

* switches on: current out of LX through the PMOS, into LX through the NMOS
Xpon vin pgon lxpon pswitch
Ipon lxpon 0 0.14
Xnon lxnon ngon 0 nswitch
Inon lxnon 0 0.14

* switches off: LX above VIN through the PMOS diode, below PGND through the NMOS diode
Xpoff vin vin lxpoff pswitch
Ipoff 0 lxpoff 0.05
Xnoff lxnoff 0 0 nswitch
Inoff lxnoff 0 0.05

.control
set num_threads=1
op
let ron_p = (v(vin) - v(lxpon))/0.14
let ron_n = -v(lxnon)/0.14
let vdp1 = v(lxpoff) - v(vin)
let vdn1 = -v(lxnoff)
set ron_p = "$&ron_p"
set ron_n = "$&ron_n"
set vdp1 = "$&vdp1"
set vdn1 = "$&vdn1"
alter ipoff dc = 0.25
alter inoff dc = 0.25
op
let vdp2 = v(lxpoff) - v(vin)
let vdn2 = -v(lxnoff)

* diode fit v = v0 + r i between 50 and 250 mA
let rdp = (vdp2 - $vdp1)/0.2
let rdn = (vdn2 - $vdn1)/0.2
let vdp0 = $vdp1 - 0.05*rdp
let vdn0 = $vdn1 - 0.05*rdn
echo "ron_p_ohm = $ron_p"
echo "ron_n_ohm = $ron_n"
echo "diode_p_v = $&vdp0"
echo "diode_p_ohm = $&rdp"
echo "diode_n_v = $&vdn0"
echo "diode_n_ohm = $&rdn"
.endc
.end
