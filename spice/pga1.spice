* ----------------------------------------------------------------------------
* pga1.spice : inverting PGA over a tapped rppd string
* ----------------------------------------------------------------------------
* One string per side runs from the input to the opposite output, so input and
* feedback resistance move together. The tap tree sits on the op-amp input,
* where only gate current flows, and its resistance does not set the gain.
* The lead capacitor from each output to its own op-amp input makes the
* feedback factor capacitive above the tree's pole.

.subckt pga1 inp inn outp outn s0 s1 s2 s3 sb0 sb1 sb2 sb3
+ vcm ibias en enb vdd vss

* string, input to tap 7 (highest gain) down to tap 0, then the output
xs0p inp  pa7  sub! rppd w=1u l={pga1_s0_l} m=1 b=0
xs1p pa7  pa6  sub! rppd w=1u l={pga1_s1_l} m=1 b=0
xs2p pa6  pa5  sub! rppd w=1u l={pga1_s2_l} m=1 b=0
xs3p pa5  pa4  sub! rppd w=1u l={pga1_s3_l} m=1 b=0
xs4p pa4  pa3  sub! rppd w=1u l={pga1_s4_l} m=1 b=0
xs5p pa3  pa2  sub! rppd w=1u l={pga1_s5_l} m=1 b=0
xs6p pa2  pa1  sub! rppd w=1u l={pga1_s6_l} m=1 b=0
xs7p pa1  pa0  sub! rppd w=1u l={pga1_s7_l} m=1 b=0
xs8p pa0  outn sub! rppd w=1u l={pga1_s8_l} m=1 b=0

xs0n inn  na7  sub! rppd w=1u l={pga1_s0_l} m=1 b=0
xs1n na7  na6  sub! rppd w=1u l={pga1_s1_l} m=1 b=0
xs2n na6  na5  sub! rppd w=1u l={pga1_s2_l} m=1 b=0
xs3n na5  na4  sub! rppd w=1u l={pga1_s3_l} m=1 b=0
xs4n na4  na3  sub! rppd w=1u l={pga1_s4_l} m=1 b=0
xs5n na3  na2  sub! rppd w=1u l={pga1_s5_l} m=1 b=0
xs6n na2  na1  sub! rppd w=1u l={pga1_s6_l} m=1 b=0
xs7n na1  na0  sub! rppd w=1u l={pga1_s7_l} m=1 b=0
xs8n na0  outp sub! rppd w=1u l={pga1_s8_l} m=1 b=0

* tap tree, codes above 7 hold tap 7
xsel pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa7 pa7 pa7 pa7 pa7 pa7 pa7 pa7
+ na0 na1 na2 na3 na4 na5 na6 na7 na7 na7 na7 na7 na7 na7 na7 na7
+ ap an s0 s1 s2 s3 sb0 sb1 sb2 sb3 vdd vss tapsel

* lead capacitors, 0.38 pF: phase margin at g1 = 0 with the tree's resistance
xclp outn ap cap_cmim w=16u l=16u m=1
xcln outp an cap_cmim w=16u l=16u m=1

* op-amp, 0.4 mA class
xamp ap an outp outn vcm ibias en enb vdd vss opamp

* wire loads
xwap    ap   vss cparasitic C=30f
xwan    an   vss cparasitic C=30f
xwoutp  outp vss cparasitic C=40f
xwoutn  outn vss cparasitic C=40f
.ends pga1
