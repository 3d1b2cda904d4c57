* ============================================================================
* trim_broken.spice  netlist that ngspice cannot read
* ============================================================================
xcore 1 2 3 nosuchcell
.subckt kerint_bias vdd vss
