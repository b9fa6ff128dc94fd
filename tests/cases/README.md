# Test inputs written by the project

Every file here is generated; edit its generator, not the file.

| files | generator | read by |
|---|---|---|
| `inl_*.dat` except `inl_bench_tt.dat` | `inl_make.py` (synthetic dc-bench records with chosen side currents) | tests/test_inl.py |
| `inl_bench_tt.dat` | the dc bench itself (`signoff sim signoff/dac.toml dc --corner tt`, its dc.dat, schematic of the first cut) | tests/test_inl.py |
| `sfdr_*.dat` | `sfdr_make_cases.py` (held tone records, a truncated, a garbled, a NaN and a backwards one) | tests/test_sfdr.py |
| `flow_route.json`, `flow_timing_slow.txt`, `flow_timing_fast.txt` | the flow itself (`bash flow/run.sh`: the detailed router's metrics and flow/sta.tcl's reports at each corner) | tests/test_flow_report.py |

The step measurement's inputs (tests/test_step.py), the bench stimuli's checks
(tests/test_patterns.py), the flow report's garbled cases (tests/test_flow_report.py) and the logic
bench's faulty copies of the RTL (tests/test_logic_bench.py) are built inside the tests and write
nothing here.
