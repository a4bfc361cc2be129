.subckt range_switch EFL SW B2 LO VSS

* series switch at the follower side
XMSW EFL LO SW VSS sg13_hv_nmos w=40u l=0.45u ng=8   $ about 15 Ohm on, under 15 % of the leg

* low-range compensation at the follower base
XMCS CS LO VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2   $ grounds the capacitor in the low range
XCS B2 CS cap_cmim w=22u l=22u                    $ 730 fF, lowers the loop gain-bandwidth in the low range
.ends range_switch
