field: sw_l
value: 1.0013
why: a length off the 5 nm grid
