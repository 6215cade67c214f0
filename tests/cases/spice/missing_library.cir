* deck with a library file that does not exist
* ------------------------------------------------------------------------------
* missing_library.cir   .lib of an absent file
* ------------------------------------------------------------------------------

.lib cornerMOSxx.lib mos_tt

R1 a 0 1k
V1 a 0 1

.control
op
print v(a)
.endc

.end
