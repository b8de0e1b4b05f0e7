* ==============================================================================
* clock.sp : 20 MHz clock and comparator output load
* ==============================================================================

* clock, 0.5 ns edges through 50 ohm
Vclk     clk_source 0      PULSE(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
Rclk     clk_source clk    50

* comparator output load, one standard-cell input
Ccmp     cmp       0       5f
