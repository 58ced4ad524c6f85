* =============================================================================
* sampler_stand_in.sp  behavioural sampler with known delays and errors
* =============================================================================
* Test input for the sampler testbench's own measurements, never a model of the
* circuit. The decision is taken at clk's mid-rail crossing from a
* master-slave sample of inp - inn, plus a fixed offset and a pull towards the
* present q. A ramp started by the same crossing passes the decision on after
* each of two delays. q rises after the shorter and falls after the longer
* (mode=0), or the other way round (mode=1). With glitch=1 q is also high for
* the first 100 ps after every rising clock edge.

.subckt sampler inp inn clk q qb vdd vss offset=0 pull=0 early=300p late=300p
+ mode=0 glitch=0 stuck=0 load=12k

* -----------------------------------------------------------------------------
* Master-slave sample
* -----------------------------------------------------------------------------
bdiff   diff   vss   v = v(inp) - v(inn)
smaster diff   master vdd  clk   track
cmaster master vss   1p
bhold   held   vss   v = v(master)
sslave  held   slave clk   vss   track
cslave  slave  vss   1p
.model track sw vt={vdd/2} vh=0 ron=0.01 roff=1e12

* -----------------------------------------------------------------------------
* Decision
* -----------------------------------------------------------------------------
bdecide decide vss   v = {vdd}*u(v(slave) + {offset} + {pull}*(2*v(q)/{vdd} - 1))

* -----------------------------------------------------------------------------
* Ramp of 1 V/ns from each rising clock crossing
* -----------------------------------------------------------------------------
iramp   vss    ramp  1m
cramp   ramp   vss   1p
sreset  ramp   vss   vdd   clk   track

* -----------------------------------------------------------------------------
* Decision passed on after each delay
* -----------------------------------------------------------------------------
vearly  early  vss   {early*1e9}
vlate   late   vss   {late*1e9}
vglitch blank  vss   0.1
searly  decide eheld ramp  early after
cearly  eheld  vss   1p
slate   decide lheld ramp  late  after
clate   lheld  vss   1p
.model after sw vt=0 vh=0 ron=0.01 roff=1e12

* -----------------------------------------------------------------------------
* Outputs and supply load
* -----------------------------------------------------------------------------
bq      q      vss   v = {vdd}*(1 - {stuck})*max({glitch}*u(v(clk) - {vdd/2})*u(v(blank) - v(ramp)),
+                    {mode}*u(v(eheld) - {vdd/2})*u(v(lheld) - {vdd/2})
+                    + (1 - {mode})*(1 - u({vdd/2} - v(eheld))*u({vdd/2} - v(lheld))))
bqb     qb     vss   v = {vdd} - v(q)
rload   vdd    vss   {load}

.ends sampler
