# Test inputs written by the project

Every file here is generated, so you edit its generator, not the file. Run a generator from any
folder (`python3 tests/cases/inl_make.py`).

| files | generator | read by |
|---|---|---|
| `inl_*.dat` except `inl_bench_tt.dat` | `inl_make.py` (synthetic dc-bench records with chosen side currents) | tests/test_inl.py |
| `inl_bench_tt.dat` | the dc bench itself (`signoff sim signoff/dac.toml dc --corner tt`, its dc.dat, schematic of the first cut) | tests/test_inl.py |
| `sfdr_*.dat` | `sfdr_make_cases.py` (held tone records, a truncated, a garbled, a NaN and a backwards one) | tests/test_sfdr.py |
| `flow_route.json`, `flow_timing_slow.txt`, `flow_timing_fast.txt` | the flow itself (`bash flow/run.sh`: the detailed router's metrics and flow/sta.tcl's reports at each corner) | tests/test_flow_report.py |

The step measurement's inputs (tests/test_step.py, tests/test_step_png.py), the network's
(tests/test_network.py), the bench stimuli's checks (tests/test_patterns.py), the flow report's
garbled cases (tests/test_flow_report.py) and the logic bench's faulty copies of the RTL
(tests/test_logic_bench.py) are built inside the tests and write nothing here.

## INL records

`inl_make.py` writes each record in the layout of ngspice's `print kk t ivss ilp iln vp vn > dc.dat`
(benches/dc.sp). A record is built from chosen side currents I_p(k) and I_n(k) on a network like the
bench's. The matching resistors are R_mp = 101 ohm and R_mn = 99 ohm, mismatched on purpose, each in
parallel with the bench's 100 ohm load, so that

    V = I / (1/R_m + 1/100),  ilp = V / 100,  ivss = V_p/R_mp + V_n/R_mn,  t = I_p + I_n

## SFDR records

`sfdr_make_cases.py` writes ngspice wrdata files of time and v(outp) - v(outn), one pair a line.

| file | content |
|---|---|
| `sfdr_quantised.dat` | the record code[n] = floor(31.5 + 31.5 sin(2 pi 31 n/128) + 0.5), n = 0 to 127, each code held one period (1 ns) as (2k - 63) x 3.175 mV and played cyclically: 16 words of lead-in, then the 128-word record (144 ns in all) |
| `sfdr_truncated.dat` | the same cut to its first 100 periods, shorter than the record |
| `sfdr_garbled.dat` | the same with one value mangled into text |
| `sfdr_nan.dat` | the same with one value nan |
| `sfdr_backwards.dat` | the same with two time stamps swapped |
