* differential LO from 50 ohm sources, 0.4 V peak per side at the pins
* The start sources cancel the square wave's first level at the operating point, so the coupling
* capacitors begin charged to the LO's mean and the self-bias needs no hundreds of ns to recover.
vlo_p lo_square_p 0 pulse(-0.8 0.8 0 50p 50p 154.918p 409.836p)
vlo_start_p lo_source_p lo_square_p pulse(0.8 0 0 50p 50p 1 2)
vlo_n lo_square_n 0 pulse(0.8 -0.8 0 50p 50p 154.918p 409.836p)
vlo_start_n lo_source_n lo_square_n pulse(-0.8 0 0 50p 50p 1 2)
rlo_p lo_source_p LO_P 50
rlo_n lo_source_n LO_N 50
