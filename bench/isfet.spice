* ISFET bench model after "A CMOS ISFET Interface Circuit With Dynamic Current
* Temperature Compensation Technique", Section II.B (Fig. 1) and II.C: the
* reference electrode and the electrolyte-insulator potential in series with the
* Helmholtz and Gouy-Chapman capacitances, with the pH term 2.303 (kT/q) alpha pH.
* The gate voltage is VG = VRE + v0 + k0 (T - T0) - 2.303 (kT/q) alpha pH, and k0 is
* chosen so that dVG/dT is drift at pH 6.6. With v0 = 0.1 V, VRE = 1.2188 V puts pH 6.6
* at 0.965 V at 27 C.
* Double-layer values follow the Gouy-Chapman-Stern model in "Electrochemical
* Methods" (Bard and Faulkner), Section 13.3: a compact Helmholtz layer of about
* 20 uF/cm2, and a diffuse layer of 228.5 sqrt(c) uF/cm2 at zero diffuse potential,
* 72 uF/cm2 for a 0.1 M 1:1 electrolyte. The electrode is 500 um square.
.subckt isfet VRE VG ph=6.6 alpha=0.9 v0=0.1 drift=-2.7m tref=27 side=500u
+ helmholtz=0.2 gouy=0.723
.param boltzmann_q = 8.617333e-5
.param k0 = {drift + 2.303*boltzmann_q*alpha*6.6}
.param area = {side*side}

* electrode and surface potential
bsurface SURFACE VRE v = v0 + k0*(temper - tref) - 2.303*boltzmann_q*(temper + 273.15)*alpha*ph

* double layer, f/m2 times area
chelmholtz SURFACE LAYER {helmholtz*area}
cgouy LAYER VG {gouy*area}

* The 10 GOhm shunt is split across the two capacitances so that the node between
* them has a DC path as well.
rhelmholtz SURFACE LAYER 5g
rgouy LAYER VG 5g
.ends isfet
