* isolated p-well test netlist
xm1 na nc nb 0 sg13_hv_nmos w=1u l=0.45u
xm2 nb nc nd na sg13_hv_nmos w=1u l=0.45u
xm3 nd nc na nwell sg13_hv_pmos w=1u l=0.45u
.end
