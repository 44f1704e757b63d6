vce case
xdut a b in 0 block
.end
