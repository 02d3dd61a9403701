# Wire-load test records

Run records in the form that scripts/wire_loads.py keeps beside each `signoff sim` folder, one for
each bench, corner and wire load. `make_records.py` writes them, and its note is the first key of
each record; the figures are made up. `runs/` holds two sessions, of which the records name the
second, with clean runs, a missed row, a crash at one load, a garbled figure, a time-out and a
corner with no run. `broken/` and `incomplete/` hold records that must be refused. `rows.toml` is a
small configuration, written by hand, with rows at doubled wire loads.
