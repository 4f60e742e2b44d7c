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
    # OpenBLAS and NumPy pick their kernels by CPU, and the refit lies on flat optima that move with
    # the last bit (K1 of the pfet_01v8_hvt cc refit is 0.490 on an AVX-512 host's own kernels and
    # 0.525 on AVX2's, the committed card's), so every host runs the AVX2 kernels on one thread
    export OPENBLAS_CORETYPE=Haswell OPENBLAS_NUM_THREADS=1 NPY_DISABLE_CPU_FEATURES="X86_V4 AVX512_ICL AVX512_SPR"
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
