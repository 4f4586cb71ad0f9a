* stand-in comparator for the offset bench tests: while lat is high the outputs show the
* sign of the pin difference less the threshold and less a trip shift set per output load
.subckt comparator vinp vinn refp refn p1 p1e p2 lat outp outn ibias vdd vss
.param shift={load_outp > 0 ? shift_outp_loaded : shift_outn_loaded}
bp outp vss v = v(lat) > v(vdd)/2 ? (v(vinp) - v(vinn) - v(refp) + v(refn) > shift ? level_high : level_low) : 0
bn outn vss v = v(lat) > v(vdd)/2 ? (v(vinp) - v(vinn) - v(refp) + v(refn) > shift ? level_low : level_high) : 0
rbias ibias vss 100k
.ends comparator
