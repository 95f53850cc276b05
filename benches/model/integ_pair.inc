* Integrator 1 loaded by integrator 2 (its next stage) and integrator 2 by the comparator's input gates, with
* the references through their 200 ohm: the block as the model bench's ota and psr decks simulate it.
* The deck that includes this drives vrefp_s, vrefn_s, inp, inn, the bias nets and every phase port.
RRP vrefp_s vrefp 200
RRN vrefn_s vrefn 200
X1 vdd 0 inp inn vrefp vrefn vcmi vocm ib1 pd pdb rst rstb p1 p1b p1d p1db p2 p2b p2d p2db
+ dacp dacpb dacn dacnb v1p v1n pulsdm_integ1
X2 vdd 0 v1p v1n vrefp vrefn vcmi vocm ib2 pd pdb rst rstb p1 p1b p1d p1db p2 p2b p2d p2db
+ dacp dacpb dacn dacnb v2p v2n pulsdm_integ2
* integ2's load: the comparator's input gates, about 5 fF a side
CLP v2p 0 5f
CLN v2n 0 5f
