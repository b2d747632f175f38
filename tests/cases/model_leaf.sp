* leaf
c1 a 0 1p
