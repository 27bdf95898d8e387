* rail extremes of the sky130 mux2, for the dc bench
.param rail_low=1.8 rail_high=4.5
