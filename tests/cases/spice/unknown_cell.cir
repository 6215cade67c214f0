* deck with an unknown subcircuit
* ------------------------------------------------------------------------------
* unknown_cell.cir   instance of a subcircuit nobody defines
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt

XMN out in 0 0 sg13_xx_nmos w=0.64u l=0.13u ng=1
VIN in 0 0

.control
op
print v(out)
.endc

.end
