#!/usr/bin/env bash
# The EDA tools the project drives, at the versions the flow was verified with
# (notes/toolchain.md): ngspice 45 and KLayout 0.30.  A missing one is installed with apt
# (apt-get update first); a wrong version stops with one line and exit 1.
set -euo pipefail
die() { echo "check_tools: $*" >&2; exit 1; }

tool_version() {   # prints the version of $1 or nothing
    case "$1" in
        ngspice) ngspice -v 2>/dev/null | sed -n 's/.*ngspice-\([0-9][0-9]*\).*/\1/p' | head -1 ;;
        klayout) klayout -v 2>/dev/null | sed -n 's/^KLayout \([0-9.]*\).*/\1/p' | head -1 ;;
    esac
}
need() {           # tool, Debian package, wanted version prefix
    local v; v=$(tool_version "$1")
    if [ -z "$v" ]; then
        echo "check_tools: $1 missing: apt-get install $2" >&2
        command -v apt-get >/dev/null || die "$1 is missing and there is no apt-get to install it"
        apt-get update -qq >/dev/null && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "$2" >/dev/null \
            || die "apt-get install $2 failed"
        v=$(tool_version "$1")
    fi
    case "$v" in
        "$3"|"$3".*) ;;
        *) die "$1 ${v:-not found} on PATH; the project needs $1 $3 (notes/toolchain.md)" ;;
    esac
}
need ngspice ngspice 45
need klayout klayout 0.30

