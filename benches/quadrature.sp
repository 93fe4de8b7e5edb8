OVEQ quadrature: phase of i ahead of q near 200 kHz, one secant correction per sample
.include ../spice/oveq.spice
.param range_hi=0 target=200e3 final_cycles=80 search_runs=1
.include search.spice
.end
