* ----------------------------------------------------------------------------
* chain.spice : Sunlath chain model, stages around the Verilog-A op-amp
* ----------------------------------------------------------------------------
* Each stage holds its resistors and capacitors as the circuit does, with
* values from the block runs, and one sunlath_opamp. A resistor is an rppd
* bar with half its body capacitance at each end. A capacitor is its capbank
* or MIM units in parallel, each unit's plate capacitance placed on the node
* that its plate faces. The PGAs, whose tap position sets the string's
* nodes, are written for each gain code by benches/model.py. The estimated
* wire loads are left out, and so are the servo's wide path and its
* switches, which are open in narrow mode.

.model sunlath_amp sunlath_opamp vocm=0.6 rout=1

* ---------------------------------------------------------------- rppd bar
.subckt rppd_bar a b r=1k cb=0
rbar a b {r}
cba  a 0 {cb/2}
cbb  b 0 {cb/2}
.ends rppd_bar

* ---------------------------------------------------------------- MFB biquad
* c1 floats between xp and xn, with c1g from each node to ground; c2 runs
* from each output to the opposite op-amp input, c2t and c2b on its plates.
.subckt mfb_model inp inn outp outn xp xn
+ r1=1k r2=1k r3=1k cr1=0 cr2=0 cr3=0 c1=1p c1g=0 c2=1p c2t=0 c2b=0
+ a0=1e3 gbw=1e8 fnd=1e12 vn=0 b3=0 cin=0
xr1p inp  xp   rppd_bar r={r1} cb={cr1}
xr1n inn  xn   rppd_bar r={r1} cb={cr1}
xr2p xp   outn rppd_bar r={r2} cb={cr2}
xr2n xn   outp rppd_bar r={r2} cb={cr2}
xr3p xp   ap   rppd_bar r={r3} cb={cr3}
xr3n xn   an   rppd_bar r={r3} cb={cr3}
c1   xp   xn   {c1}
c1gp xp   0    {c1g}
c1gn xn   0    {c1g}
c2p  outn ap   {c2}
c2n  outp an   {c2}
c2tp outn 0    {c2t}
c2tn outp 0    {c2t}
c2bp ap   0    {c2b}
c2bn an   0    {c2b}
namp ap an outp outn sunlath_amp a0={a0} gbw={gbw} fnd={fnd} vn={vn} b3={b3} cin={cin}
.ends mfb_model

* ---------------------------------------------------------------- servo, narrow mode
* Integrator from the chain output through 20 bars per side, each side's
* capacitor from its op-amp input to the opposite output, and injection
* crossed back into LPF1's node X.
.subckt servo_string a b r=1meg cb=0
xb0  a n1 rppd_bar r={r} cb={cb}
xb1  n1 n2 rppd_bar r={r} cb={cb}
xb2  n2 n3 rppd_bar r={r} cb={cb}
xb3  n3 n4 rppd_bar r={r} cb={cb}
xb4  n4 n5 rppd_bar r={r} cb={cb}
xb5  n5 n6 rppd_bar r={r} cb={cb}
xb6  n6 n7 rppd_bar r={r} cb={cb}
xb7  n7 n8 rppd_bar r={r} cb={cb}
xb8  n8 n9 rppd_bar r={r} cb={cb}
xb9  n9 n10 rppd_bar r={r} cb={cb}
xb10 n10 n11 rppd_bar r={r} cb={cb}
xb11 n11 n12 rppd_bar r={r} cb={cb}
xb12 n12 n13 rppd_bar r={r} cb={cb}
xb13 n13 n14 rppd_bar r={r} cb={cb}
xb14 n14 n15 rppd_bar r={r} cb={cb}
xb15 n15 n16 rppd_bar r={r} cb={cb}
xb16 n16 n17 rppd_bar r={r} cb={cb}
xb17 n17 n18 rppd_bar r={r} cb={cb}
xb18 n18 n19 rppd_bar r={r} cb={cb}
xb19 n19 b rppd_bar r={r} cb={cb}
.ends servo_string

.subckt servo_model sp sn ip in
+ rs=1meg crs=0 ci=40p cit=0 cib=0 rinj=100k crinj=0 a0=1e3 gbw=1e8 fnd=1e12 vn=0 b3=0 cin=0
xrsp sp   gp   servo_string r={rs} cb={crs}
xrsn sn   gn   servo_string r={rs} cb={crs}
cip  gp   on   {ci}
cin  gn   op   {ci}
citp gp   0    {cit}
citn gn   0    {cit}
cibp on   0    {cib}
cibn op   0    {cib}
xrip on   ip   rppd_bar r={rinj} cb={crinj}
xrin op   in   rppd_bar r={rinj} cb={crinj}
namp gp gn op on sunlath_amp a0={a0} gbw={gbw} fnd={fnd} vn={vn} b3={b3} cin={cin}
.ends servo_model
