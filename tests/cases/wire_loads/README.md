# Wire-load test records

Run records in the form that scripts/wire_loads.py keeps beside each `signoff sim` folder, written
once by a short Python snippet for tests/test_wire_loads.py. The figures are made up. `runs/` holds
two sessions, of which the records name the second, with a clean run, a missed row, a time-out and a
garbled figure. `broken/` and `incomplete/` hold records that must be refused.
