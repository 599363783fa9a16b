# Controller

## Ports

<!-- ports table begin: written by doc/register_tables.py, do not edit -->
Written by `doc/register_tables.py` from `rtl/pll_ctrl.sv`, with the reset values that Icarus reads with rst_n held low.

| Port | Dir | Width | Reset | Function |
|---|---|---|---|---|
| ref_clk | in | 1 |  | reference from refbuf, 218.75 to 281.25 MHz |
| rst_n | in | 1 |  | asynchronous reset, active low, released through a synchroniser in each clock domain |
| reg_we | in | 1 |  | register write strobe, taken on the rising ref_clk edge |
| reg_addr | in | 2 |  | register address |
| reg_wdata | in | 8 |  | write data |
| reg_rdata | out | 8 |  | read data of reg_addr, combinational from the registers |
| cp_trim | out | 6 | 20 | pump current trim, (16 + code) × 1.25 µA at tt |
| lock | out | 1 | 0 | lock flag |
| loss_of_lock | out | 1 | 1 | set by a loss of lock, cleared when lock qualifies again or calibration restarts |
<!-- ports table end -->

## Registers

<!-- registers table begin: written by doc/register_tables.py, do not edit -->
Written by `doc/register_tables.py` from `rtl/pll_ctrl_registers.sv` and its connections in `rtl/pll_ctrl.sv`, with the reset values that Icarus reads with rst_n held low.

| Addr | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x0 | CONTROL | rw | 0x00 | [0] start, a write of 1 restarts calibration and reads back 0; [2] trim_manual, use TRIM_SET and skip the trim |
| 0x1 | TRIM_SET | rw | 0x10 (16) | [5:0] pump trim for trim_manual, (16 + code) × 1.25 µA at tt |
| 0x2 | STATUS | ro | 0x02 | [0] lock; [1] loss_of_lock |
| 0x3 | TRIM | ro | 0x14 (20) | [5:0] cp_trim output |
<!-- registers table end -->
