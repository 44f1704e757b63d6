* Synthetic trim fixture with a missing subcircuit

vcc vcc 0 {vcc_v}
xip vcc ifp ifn no_such_cell
