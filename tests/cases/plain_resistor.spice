* a load written as a plain SPICE resistor, not a kit subcircuit
.subckt erdal_load A VCC
R1 A VCC 300
.ends
