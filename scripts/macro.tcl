# The macro's views for an integrator: GDS and a LEF abstract of gf_channel, from its Magic session
set out build/macro
file mkdir $out
addpath build/layout/gf_channel
load gf_channel
select top cell

# signal and analog pins keep their use from gf_channel.tcl; the rest of the macro is one
# obstruction a layer, so a router sees nothing but the pins
property LEFclass BLOCK
gds write $out/gf_channel.gds
lef write $out/gf_channel.lef -hide
quit -noprompt
