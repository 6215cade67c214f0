* inverter of sg13_lv devices at 1.2 V, input low
* ------------------------------------------------------------------------------
* inverter.cir   operating point of an inverter, input low
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt

XMN out in vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1
XMP out in vdd vdd sg13_lv_pmos w=1.06u l=0.13u ng=1

VDD vdd 0   1.2
VSS vss 0   0
VIN in  0   0

.control
op
print v(out)
.endc

.end
