# Test inputs written by the project

Every file here is generated; edit its generator, not the file.

| files | generator | read by |
|---|---|---|
| `inl_*.dat` except `inl_bench_tt.dat` | `inl_make.py` (synthetic dc-bench records with chosen side currents) | tests/test_inl.py |
| `inl_bench_tt.dat` | the dc bench itself (`signoff sim signoff/dac.toml dc --corner tt`, its dc.dat, schematic of the first cut) | tests/test_inl.py |
| `sfdr_*.dat` | `sfdr_make_cases.py` (held tone records, a truncated, a garbled, a NaN and a backwards one) | tests/test_sfdr.py |

The step measurement's inputs (tests/test_step.py) and the bench stimuli's checks
(tests/test_patterns.py) are built inside the tests and write nothing here.
