* ditvecmag logic pins held low: DAC off, comparator disabled, powered up

ven1 en1 0 0
ven2 en2 0 0
vd0 d0 0 0
vd1 d1 0 0
vsel sel_hi 0 0
vcmpen cmp_en 0 0
vpd pd 0 0
