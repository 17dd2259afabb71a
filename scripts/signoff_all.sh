#!/usr/bin/env bash
# Run the whole sign-off on every configuration, all configurations side by side (each
# run shares the machine's cores through its own job limit), one log a configuration
set -uo pipefail
cd "$(dirname "$0")/.."

mkdir -p build
configs=()
pids=()
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    name=$(basename "$config" .toml)
    echo "signoff run $config (log build/signoff_run.$name.log)"
    signoff run "$config" > "build/signoff_run.$name.log" 2>&1 &
    configs+=("$config")
    pids+=($!)
done

status=0
for index in "${!configs[@]}"; do
    config=${configs[$index]}
    name=$(basename "$config" .toml)
    wait "${pids[$index]}"
    cat "build/signoff_run.$name.log"
    verdict=$(tail -n 1 "build/signoff_run.$name.log")
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "$config: $verdict" ;;
        *) echo "$config: $verdict"; status=1 ;;
    esac
done
exit $status
