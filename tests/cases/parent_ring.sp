* parent with ring elements and gate-side elements, for the element reader
.subckt parent rf_p lod_p src_p ifq_p g_p vgb vdd vss
xcrf    src_p  rf_p   cap_cmim  w=69.3u l=69.3u    $ coupling
xrcm    src_p  vss    vss  rhigh  w=0.5u l=6.7u b=0
cw_pin  rf_p   vss    5f
rbleed  vss    ifq_p  20k
xcg     g_p    lod_p  cap_cmim  w=19.2u l=19.2u
xrb     g_p    vgb    vss  rhigh  w=0.5u l=3.3u b=0
cw_g    g_p    vss    3f
xsw     ifq_p  g_p    src_p  vss  sg13_lv_nmos w=5u l=0.13u
.ends parent
