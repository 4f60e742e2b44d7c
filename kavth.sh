#!/usr/bin/env bash
# Sets up the project's Python environment, then runs the main job or the tests.
set -euo pipefail
cd "$(dirname "$0")"

setup() {
    for tool in ngspice sta yosys magic signoff; do
        command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
    done
    [ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "PDK_ROOT has no sky130A" >&2; exit 1; }
    if ! python3 -m venv --help >/dev/null 2>&1; then
        apt-get update -q && apt-get install -y -q python3-venv
    fi
    [ -x .venv/bin/python ] || python3 -m venv .venv
    .venv/bin/python -m pip install -q --disable-pip-version-check -e ".[test]"
    export MPLCONFIGDIR="$PWD/build/.matplotlib"
    mkdir -p "$MPLCONFIGDIR"
    # OpenBLAS picks its kernels by CPU, and the scope F refit's K1 lies on a flat optimum that moves
    # with them (0.490 on an AVX-512 host's own kernels, 0.524 on Haswell's), so every host runs the
    # Haswell kernels on one thread
    export OPENBLAS_CORETYPE=Haswell OPENBLAS_NUM_THREADS=1
}

case "${1:-}" in
    main)
        setup
        signoff extract signoff/kavth.toml
        .venv/bin/kavth all
        ;;
    test)
        setup
        shift
        .venv/bin/python -m pytest -q "$@"
        ;;
    run)
        setup
        shift
        .venv/bin/kavth "$@"
        ;;
    *)
        echo "usage: ./kavth.sh main | test [pytest arguments] | run STAGE [arguments]" >&2
        exit 2
        ;;
esac
