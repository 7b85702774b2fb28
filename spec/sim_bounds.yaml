# Counted bounds on every ngspice run (axtrode/ngspice.py reads this file; issues 19 and 42).
# No wall-clock limit decides a figure: a deck that runs away is stopped by a count, and the
# run is a tool error (figure None, `make check` FAILs it), whatever the machine's speed or load.
#
# max_time_points: the most output points one analysis of a deck may take (a transient's
# accepted time points; a sweep's points; an .ac's frequencies). ngspice.run puts
# `stop after <max_time_points + 1>` before every analysis command of the deck's .control
# blocks: an analysis that would take more points halts at that count and ngspice.run raises
# SimError naming the deck, the count and this bound.
# Why this number: ~10x the longest analysis the project runs. Counted on one core (2026-12-20,
# the .out files' "No. of Data Rows"; README "Counted bounds" has the table): the 10-minute pixel
# hold (the full mode's row; 600.3 s at a 20 ms max step, a 30015-point grid) took 30116 points
# (schematic) and 30134 (extracted); the column hold 9938 / 9432, the column scan 4628 / 4574,
# the pixel Monte Carlo's 50-pixel 60 s deck 3115 / 3126, the extracted column power-up 4013
# (issue 42). A deck that reaches the bound has taken 10x the points of any real analysis.
max_time_points: 300000
