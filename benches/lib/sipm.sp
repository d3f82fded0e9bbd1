* SiPM scan pulse source: firing microcells and the passive rest, lumped as in
* "SiPM Multi-Pixel Readout ASIC", section III, equations (1) to (4), with the
* microcell of "Signal processing and associated electronics", section I.
* Two flashes can be given (npe at tfire, npe2 at tfire2); npe = 0 is silent.

* FIRING CELLS
* The switch closes on the trigger and holds while the avalanche current per
* cell is above iquench, so it opens once and stays open.
.subckt sipm_firing cathode anode params: n=1 tfire=100n cd=84.5f cq=16.8f rq=300.8k rd=3k iquench=40u
.param nfire = {max(n, 1e-6)}
rqf cathode qf {rq/nfire}
cqf cathode qf {cq*nfire}
cdf qf anode {cd*nfire}
vsense qf av 0
rdf av sw {rd/nfire}
savalanche sw anode ctrl 0 avalanche
vtrigger trigger 0 pulse(0 1 {tfire} 10p 10p 100p 1)
bctrl ctrl 0 v = i(vsense)/(iquench*nfire) + 10*v(trigger)
.model avalanche sw(vt=1.5 vh=0.5 ron=1 roff=1e12)
.ends sipm_firing

.subckt sipm_source out vss params: npe=1 tfire=100n npe2=0 tfire2=1 pole_ns=5 fegain=90.93

* MICROCELL AND SENSOR
.param ncell = 3600
.param cd = 84.5f
.param cq = 16.8f
.param rq = 300.8k
.param vover = 4.5
.param cgrid = 18p
.param npassive = {ncell - npe - npe2}

vbias cathode vss {vover}
cgr cathode anode {cgrid}
rload anode vss 50

xfirst cathode anode sipm_firing n={npe} tfire={tfire}
xsecond cathode anode sipm_firing n={npe2} tfire={tfire2}

* passive cells
rqp cathode qp {rq/npassive}
cqp cathode qp {cq*npassive}
cdp qp anode {cd*npassive}

* FRONT END
* With unit gain the 1 pe peak after the 5 ns pole is 0.440 mV (transient of
* npe = 1, 10 ps steps), so a gain of 40 mV / 0.440 mV = 90.93 gives 40 mV a
* photoelectron. A shorter pole (pole_ns) gives a higher peak, so it needs its
* own gain for 40 mV a photoelectron (scripts/conditions.py measures it).
efe fe vss anode vss {fegain}
rfe fe shaped 1k
cfe shaped vss {pole_ns*1e-12}
ebuf drive vss shaped vss 1
rout drive out 50

.ends sipm_source
