Deck naming a subcircuit that is not defined
vvdd vdd 0 1.2
xdut vdd 0 nocell
.tran 10p 1n
.meas tran level find v(vdd) at=0.5n
.end
