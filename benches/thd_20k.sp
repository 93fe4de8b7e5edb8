OVEQ thd_20k: low range, code searched for 20 kHz
.include ../spice/oveq.spice
.param range_hi=0 target=20e3 final_cycles=60 search_runs=2
.include search.spice
.end
