* RAILS
* vddo feeds the output stage alone, so its current is the second-stage quiescent current.
vvdd vdd 0 dc {vdd}
vvddo vddo 0 dc {vdd}
vvaux vaux 0 dc {vaux}
