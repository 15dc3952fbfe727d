#!/usr/bin/env bash
# ------------------------------------------------------------------
# run_logic.sh   logic bench: model sequence and reset test
# ------------------------------------------------------------------
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
trap 'echo "logic: a step failed, see the logs in $out" >&2' ERR

# figure line of one log, exactly once
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
    if [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ]; then
        echo "logic: no single '$name = N' line in $log" >&2
        exit 1
    fi
    echo "$lines"
}

# sequence check around the model
iverilog -g2012 -o "$out/check.vvp" tb/todramp_pwm_check.sv model/todramp_pwm_model.sv rtl/pwm_ctrl.sv \
    > "$out/check_build.log" 2>&1
vvp -n "$out/check.vvp" > "$out/check.log" 2>&1

# reset with unknown inputs
iverilog -g2012 -o "$out/reset.vvp" tb/pwm_ctrl_reset.sv rtl/pwm_ctrl.sv > "$out/reset_build.log" 2>&1
vvp -n "$out/reset.vvp" +log="$out/reset_states.log" > "$out/reset.log" 2>&1

figure failures "$out/check.log"
figure unknown_outputs "$out/reset.log"
