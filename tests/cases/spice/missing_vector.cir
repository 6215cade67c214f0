* deck that prints a node it lacks
* ------------------------------------------------------------------------------
* missing_vector.cir   print of an absent node, which exits with 0
* ------------------------------------------------------------------------------

R1 a 0 1k
V1 a 0 1

.control
op
print v(nothere)
.endc

.end
