* Receive front-end route estimate

.subckt route outp outn vtp vtn vzp vzn vss

* data pair along the slicer row
* Each bus runs the length of the row of six slicers, about 200 um of met2 beside its partner and the reference
* buses, at about 0.2 fF/um.
cwoutp outp vss 40f $ CTLE output to six slicer inputs
cwoutn outn vss 40f $ matches cwoutp

* reference pairs along the slicer row
cwvtp vtp vss 40f $ DAC to the four slicers on +VT and -VT
cwvtn vtn vss 40f $ matches cwvtp
cwvzp vzp vss 40f $ DAC to the two zero slicers, the same row length
cwvzn vzn vss 40f $ matches cwvzp

.ends route
