# Histogram case

`sky130_fd_sc_hd__dlxtn_1.csv` holds the raw samples of the D to Q rise delay of dlxtn_1 at points 3,3 and 4,0, copied from a 100-sample run. The `floor` folder holds a CLK pulse width of dlclkp_1 at the driver waveform's floor. Each `statistics_tt.csv` is generated from the samples beside it by `taildelay statistics`, so its shapes are pooled over the points of this case only:

    taildelay --build OUT statistics --cells dlxtn_1 --files tests/cases/histograms/sky130_fd_sc_hd__dlxtn_1.csv
    taildelay --build OUT statistics --cells dlclkp_1 --files tests/cases/histograms/floor/sky130_fd_sc_hd__dlclkp_1.csv

and copied from `OUT/reports/statistics_tt.csv`. Every other folder holds a copy of one file with a single fault, on which `scripts/plot_histograms.py` must fail.
