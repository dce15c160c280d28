# rtl/: the logic

The logic is synthesisable SystemVerilog, one module a file, in two clock domains (architecture, Logic). You find
its pins, registers and timing in the datasheet's tables (Pins of grelock_logic, Registers, Start-up and relock).

| file | module |
|---|---|
| `grelock_logic.sv` | top; en and ref_ok act on the outputs at once |
| `grelock_seq.sv` | sequencer, band search and lock detector (main domain, clk_ref) |
| `grelock_regs.sv` | register block and four-phase handshake (main domain) |
| `grelock_count.sv` | the four feedback counts synchronised, decoded and summed (main domain) |
| `grelock_fb.sv` | feedback domain: four Gray counters on the edges of fb_q0 and fb_q1 |
| `grelock_gray.sv` | ten-bit Gray counter |
| `grelock_sync.sv` | two-flop synchroniser |
| `grelock_rsync.sv` | asynchronous clear released on the second clock edge (rst_n, en, ref_ok) |

You run the bench with `.venv/bin/python tests/logic/run.py` or `signoff sim signoff/grelock.toml logic`
(tests/logic/). You check synthesis with `yosys -p "read_slang rtl/*.sv; synth -top grelock_logic; check -assert"`.
