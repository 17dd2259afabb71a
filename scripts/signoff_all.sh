#!/usr/bin/env bash
# Run the whole sign-off on every configuration
set -uo pipefail
cd "$(dirname "$0")/.."

status=0
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    echo "signoff run $config"
    mkdir -p build
    signoff run "$config" 2>&1 | tee build/signoff_run.log
    verdict=$(tail -n 1 build/signoff_run.log)
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "$config: $verdict" ;;
        *) echo "$config: $verdict"; status=1 ;;
    esac
done
exit $status
