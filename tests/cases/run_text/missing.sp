* a deck whose include is missing
.include "absent.spice"
r1 a 0 1k
.end
