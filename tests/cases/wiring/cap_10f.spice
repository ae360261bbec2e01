* plain 10 fF from d to ground in place of the unit
C1 d 0 10f
