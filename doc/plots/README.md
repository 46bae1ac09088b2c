# Datasheet plots

These files are drawn by `make datasheet` (`scripts/datasheet.py`) from the runs of `make corners`, `make mc` and `make model`, and `figures.csv` holds the numbers they show. `tracking.png` is drawn by `make tracking` (`scripts/tracking.py`) from its own runs. Rerun the targets after any change to the circuit instead of editing them.
