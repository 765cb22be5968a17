#!/usr/bin/env bash
# logic_reset: command bench of the row logic_reset.unknown_outputs. The Icarus reset test of larmod_logic (R8):
# power-up with every flop unknown, with TEST_RC = 0 and with TEST_RC = 1 then 0. benches/logic.sh builds it into
# $SIGNOFF_DIR, runs it and prints "unknown_outputs = N" once, or nothing and exit 1 when a step fails.
exec bash "$(dirname "$0")/logic.sh" tb/larmod_logic_reset_tb.sv unknown_outputs
