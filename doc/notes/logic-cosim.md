# Logic in ngspice through d_cosim

The logic enters an ngspice deck as one d_cosim instance of hundel_ctrl_cosim, a wrapper
with one 25-bit input vector and one 15-bit output vector, because vlnggen reorders the
ports of a module with many. d_cosim gives the first node of each vector to its most
significant bit, so the instance lists its nodes from reg_write down to ck4, and from acq
down to band[0].

| Bits | Input vector | Bits | Output vector |
|---|---|---|---|
| 24 | reg_write | 14 | acq |
| 23:16 | reg_wdata[7:0] | 13:6 | reg_rdata[7:0] |
| 15:14 | reg_addr[1:0] | 5 | fail |
| 13:6 | ph[7:0] | 4 | lock |
| 5 | short_flag | 3 | pre |
| 4 | long_flag | 2 | en |
| 3 | vhi | 1:0 | band[1:0] |
| 2 | vlo | | |
| 1 | rstb | | |
| 0 | ck4 | | |

The library is built in the run folder by ngspice's own vlnggen script, which calls
Verilator twice and links the result with g++ into a shared library:

    mkdir -p build/cosim && cd build/cosim
    ln -sf ../../rtl/hundel_ctrl_cosim.sv hundel_ctrl_cosim.v
    ngspice vlnggen -- --top-module hundel_ctrl_cosim hundel_ctrl_cosim.v ../../rtl/hundel_ctrl.sv \
      ../../rtl/hundel_sync.sv ../../rtl/hundel_reset_sync.sv ../../rtl/hundel_tap_code.sv
    ngspice -b ../../tb/cosim.cir

vlnggen names the library after the first argument that ends in `.v`. With only `.sv` files
it writes a hidden file called `.so` and a folder `_obj_dir`, which is why the wrapper is
linked under a `.v` name. Verilator reads that file as SystemVerilog all the same. The deck
loads the library with `.model logic d_cosim simulation="./hundel_ctrl_cosim.so"`, a path
relative to the folder that ngspice runs in. The RTL has no delays, so no `--timing` is
passed. The build takes about 14 s.

The smoke deck tb/cosim.cir drives CK4 at 150 MHz, releases RSTB at 20 ns, holds VLO and
LONG high until 380 ns and pulses VHI for five cycles at 560 ns. The flag sources do not follow
ACQ, so both windows read the same flags. The adc and dac bridges have 10 ps and 50 ps delays
set in their models. Its run (`make cosim`, ngspice 45, with the logic of the acquire and keep
windows) gives:

| Time | BAND | PRE | EN | LOCK | ACQ | Step |
|---|---|---|---|---|---|---|
| 15 ns | 0 | 1 | 0 | 0 | 1 | reset |
| 200 ns | 1 | 1 | 0 | 0 | 1 | VLO read after band 0's decision time, precharge for band 1 |
| 330 ns | 1 | 0 | 1 | 0 | 1 | band 1 |
| 430 ns | 2 | 0 | 1 | 0 | 1 | VLO again, band 2 |
| 520 ns | 2 | 0 | 1 | 1 | 0 | locked at 454 ns, ACQ switching between the windows |
| 650 ns | 0 | 1 | 0 | 0 | 1 | VHI dropped LOCK at 594.4 ns and PRE rose at 601.1 ns |
| 760 ns | 0 | 0 | 1 | 1 | 1 | locked again in band 0, since VLO is clear by then |

PRE first falls at 81 ns, 61 ns after RSTB rises. At the loss of lock, LOCK falls one CK4
cycle (6.7 ns) before PRE rises.
