* differential LO from 50 ohm sources, lo_peak per side at the pins, lo_edge from 0 to 100 %
* The start sources cancel the square wave's first level at the operating point, so the coupling
* capacitors begin charged to the LO's mean and the self-bias needs no hundreds of ns to recover.
.param lo_peak = 0.4
.param lo_edge = 50p
.param lo_period = 409.836p
.param lo_source = {2*lo_peak}
vlo_p lo_square_p 0 pulse({-lo_source} {lo_source} 0 {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
vlo_start_p lo_source_p lo_square_p pulse({lo_source} 0 0 {lo_edge} {lo_edge} 1 2)
vlo_n lo_square_n 0 pulse({lo_source} {-lo_source} 0 {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
vlo_start_n lo_source_n lo_square_n pulse({-lo_source} 0 0 {lo_edge} {lo_edge} 1 2)
rlo_p lo_source_p LO_P 50
rlo_n lo_source_n LO_N 50
