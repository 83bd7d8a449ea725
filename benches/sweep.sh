# the run loop of the sweeps outside ci (band/run.sh, crossings/run.sh), sourced after they set
# config, out and jobs: sweep_start empties the record, run adds one signoff sim to it, sweep_end
# writes the commit and exits non-zero when any run did

sweep_start() {
    rm -rf "$out"
    mkdir -p "$out"
    failed=0
}

run() {
    local name=$1
    shift
    echo "== $name: signoff sim $config $*" | tee -a "$out/summary.log"
    signoff sim "$config" "$@" -j "$jobs" --out "$out/$name" >"$out/$name.log" 2>&1
    local status=$?
    if [ "$status" -ne 0 ]; then
        echo "   exit status $status (see $out/$name.log)" | tee -a "$out/summary.log"
        failed=1
    fi
    grep -vE '^Not a sign-off' "$out/$name.log" | tee -a "$out/summary.log"
}

sweep_end() {
    echo "commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD || echo ' with changes')" | tee -a "$out/summary.log"
    exit $failed
}
