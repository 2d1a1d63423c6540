* ----------------------------------------------------------------------------
* inductor2.lib    lumped model of the kit's inductor2 spiral
* ----------------------------------------------------------------------------
* The kit's ngspice models hold no model for the inductor2 PCell, so this
* one is written by hand from the drawn geometry. It was not solved by a
* field solver or fitted to a measurement. The network is the single-pi model
* of C. P. Yue and S. S. Wong, "Physical modeling of spiral inductors on
* silicon", IEEE Trans. Electron Devices, 2000, and chukar.sizing.inductor
* evaluates the same network in Python, so the two must be changed together.
*
* Terminals follow the kit's LVS extraction of inductor2 and its xschem
* symbol, two ports and the substrate under the spiral.
*
*   Terminal   Meaning
*   p          one port of the PCell (LA or LB, the spiral is symmetric)
*   m          the other port
*   sub        substrate below the spiral
*
*   Parameter  Default  Meaning
*   w          10u      TopMetal2 width, as the PCell parameter
*   s          3u       turn spacing, as the PCell parameter
*   d          100u     inner diameter across the flats, as the PCell
*   nr_r       2        turns, as the PCell
*   lroute     0        series inductance of both routes a later cell adds
*   rroute     0        series TopMetal1 resistance of both routes at 27 C
*
* Each turn is an octagon of perimeter 8 tan(22.5 deg) times its centreline
* diameter d + w + 2k (w + s + 10 nm), because the PCell draws every gap
* 10 nm wider than s. The current-carrying TopMetal2 is the turns less the
* opening for the leads and the crossover taken by each TopMetal1
* underpass. The leads rise 30 um from the pins to the innermost turn and are
* TopMetal2 for one turn and TopMetal1 otherwise. These lengths were read
* from the PCell code and checked against the drawn TopMetal2 and TopMetal1
* areas.
*
*   Element        Value
*   lcore          current-sheet L of S. S. Mohan et al., "Simple accurate
*                  expressions for planar spiral inductances", IEEE JSSC,
*                  1999, Section II, octagon coefficients
*   rcore, rside   sheet resistance times squares times the skin factor at
*                  5 GHz, t / (delta (1 - exp(-t / delta))) after Yue and
*                  Wong. Crowding across the width is left out.
*   cox            half the TopMetal2 area and perimeter capacitance
*   rsub, csub     spreading of a disc of the outer diameter on a half
*                  space, rho / (2 D) per spiral and twice that per port,
*                  with csub = eps rho / rsub. The epi layer is left out.
*   cit            sidewall coupling of each gap along its inner turn,
*                  divided by nr_r squared
*
*   Figure                         Value          Source
*   TopMetal2 sheet resistance     11 mohm/sq     RSTM2 (1)
*   TopMetal2 tc1                  3.8e-3 /K      TC1RSTM2 (1)
*   TopMetal1 sheet resistance     18 mohm/sq     RSTM1 (1)
*   TopMetal1 tc1                  3.7e-3 /K      TC1RSTM1 (1)
*   TopMetal2 thickness            3 um           TTM2 (2)
*   TopMetal1 thickness            2 um           TTM1 (2)
*   substrate resistivity          50 ohm cm      RSBLK (1), Fig. 1.1.1 (3)
*   silicon permittivity           11.9           Fig. 1.1.1 (3)
*   TopMetal2 area capacitance     3.233 aF/um2   defaultareacap (4)
*   TopMetal2 fringe capacitance   31.175 aF/um   defaultperimeter (4)
*   TopMetal2 sidewall coupling    227.323 aF / (gap + 1.893 um)   (4)
*
*   (1) SG13G2 Process Specification Rev. 1.2, Section 2.13
*   (2) the same, Section 2.16
*   (3) the same, Section 1.1
*   (4) Magic extraction table of the kit, nominal style, metal7
*
* The sidewall law, inversely proportional to the edge separation, is that
* of Magic Maintainer's Manual #2: The Technology File, Extract section. The
* manual calls the older sidewall value half the coupling, but Magic 8.3.629
* extracted the full 227.323 aF / (s + 1.89 um) from this table, so the full
* value is used.
*
* The resistances hold their 5 GHz values at every frequency and move with
* temperature by tc1 about 27 C. The routes sit outside the port branches,
* half on each side. ngspice raises a 0 ohm resistor to 1e-12 ohm with a
* warning, and in a test run the ill-conditioned matrix then moved the
* impedance by 0.1 %. So rroute has no resistor of its own. It is added to
* the lead resistance of each side, which is never zero, with a tc1 weighted
* by the two parts, which is exact for linear coefficients. An inductor of
* 0 H is a short and runs without a warning.
*
* The spiral chosen for the tank (w=14u s=3u d=132.67u nr_r=2) has Q 13.2 at
* 5 GHz and 27 C and 9.7 at 125 C, with lroute and rroute at 0.

.subckt inductor2 p m sub w=10u s=3u d=100u nr_r=2 lroute=0 rroute=0

* ----------------------------------------------------------------------------
* Geometry
* ----------------------------------------------------------------------------

.param gap     = {s + 10e-9}
.param octagon = {8*(sqrt(2) - 1)}
.param dout    = {d + 2*nr_r*w + 2*(nr_r - 1)*gap}
.param fill    = {(dout - d)/(dout + d)}
.param turns   = {octagon*(nr_r*(d + w) + (w + gap)*nr_r*(nr_r - 1))}
.param inner   = {octagon*((nr_r - 1)*(d + w) + (w + gap)*(nr_r - 1)*(nr_r - 2))}
.param xcross  = {w/sqrt(2) + 0.9143*s + 20e-9}
.param span    = {2*xcross + w}
.param jog     = {(sqrt(2) - 1)*(w + s)}
.param xlead   = {nr_r <= 2 ? (w + s)/2 : xcross + 1.5*w + s}
.param lturns  = {turns - 2*xlead + (nr_r - 1)*(jog - span)}
.param lunder  = {(nr_r - 1)*(span + jog)}
.param lleads  = {2*(30e-6 + (nr_r - 1)*(w + s) + w/2)}
.param ltm2    = {nr_r == 1 ? lturns + lleads : lturns}

* ----------------------------------------------------------------------------
* Resistance at 5 GHz and 27 C
* ----------------------------------------------------------------------------

.param mu0     = {16e-7*atan(1)}
.param depth2  = {sqrt(11e-3*3e-6/(4*atan(1)*5e9*mu0))}
.param depth1  = {sqrt(18e-3*2e-6/(4*atan(1)*5e9*mu0))}
.param skin2   = {3e-6/depth2/(1 - exp(-3e-6/depth2))}
.param skin1   = {2e-6/depth1/(1 - exp(-2e-6/depth1))}
.param rturns  = {11e-3*skin2*lturns/w}
.param runder  = {18e-3*skin1*lunder/w}
.param rcore   = {rturns + runder}
.param tccore  = {(3.8e-3*rturns + 3.7e-3*runder)/rcore}
.param rleads  = {nr_r == 1 ? 11e-3*skin2*lleads/w : 18e-3*skin1*lleads/w}
.param tcleads = {nr_r == 1 ? 3.8e-3 : 3.7e-3}
.param rside   = {(rleads + rroute)/2}
.param tcside  = {(tcleads*rleads + 3.7e-3*rroute)/(rleads + rroute)}

* ----------------------------------------------------------------------------
* Inductance and capacitance
* ----------------------------------------------------------------------------

.param lcore   = {mu0*nr_r*nr_r*(dout + d)/2*1.07/2*(ln(2.29/fill) + 0.19*fill*fill)}
.param cox     = {(3.233e-6*ltm2*w + 31.175e-12*2*ltm2)/2}
.param cit     = {227.323e-18/(gap + 1.893e-6)*inner/(nr_r*nr_r)}
.param rsub    = {0.5/dout}
.param csub    = {8.8541878128e-12*11.9*0.5/rsub}

* ----------------------------------------------------------------------------
* Network
* ----------------------------------------------------------------------------

* the resistances are given at 27 C whatever tnom the deck sets
.model metal r tnom=27

RP    p    pa    metal r={rside}  tc1={tcside}
LP    pa   a     {lroute/2}
RCORE a    core  metal r={rcore}  tc1={tccore}
LCORE core b     {lcore}
LM    b    mb    {lroute/2}
RM    mb   m     metal r={rside}  tc1={tcside}

CIT   a    b     {cit}
COXA  a    xa    {cox}
RSUBA xa   sub   {rsub}
CSUBA xa   sub   {csub}
COXB  b    xb    {cox}
RSUBB xb   sub   {rsub}
CSUBB xb   sub   {csub}

.ends inductor2
