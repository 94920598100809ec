* a netlist that holds no subcircuit
XT TAIL VBN VSS VSS sg13_lv_nmos w=28u l=0.5u ng=14
