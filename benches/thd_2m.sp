OVEQ thd_2m: high range, code searched for 2 MHz, slicer off
.include ../spice/oveq.spice
.param range_hi=1 target=2e6 final_cycles=60 search_runs=2
.include search.spice
.end
