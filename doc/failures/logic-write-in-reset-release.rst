Register writes were lost after reset
=====================================

The first logic bench run wrote the ratio on the first rising edge after
rst_n rose. The write did not take, so every cold lock case ran at the
reset ratio, and refused_writes read back the reset value.

Cause: rst_n reaches the registers through the two-flop reset
synchroniser, so the logic is still held in reset on the first rising edge
after rst_n rises.

Fix: no change to the logic. The bench waits three cycles after rst_n
rises before it writes, and the Logic section of the architecture gives
the delay.
