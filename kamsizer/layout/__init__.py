CELLS = ("opamp_fc",)   # each has a module here with a build(netlist, gds, units) function
