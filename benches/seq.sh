#!/bin/sh
# seq: the sequencer gl_seq's self-checking bench and reset test in Icarus Verilog.
#
# Compiles rtl/gl_seq.sv with its bench rtl/tb_gl_seq.sv (iverilog -g2012 -Wall) into
# $SIGNOFF_DIR, or build/seq when SIGNOFF_DIR is unset, runs it with vvp (the bench bounds itself
# in simulated time), and prints the bench's figures `failures = N` and `unknown_outputs = N`.
# The compiler's version and output and the run's log stay beside the compiled bench
# (version.log, iverilog.log, vvp.log).
# Exits non-zero, with no figure, when a tool is missing, the compilation fails, the run stops
# with an error or at its time bound, or the end marker or either figure line is missing or not
# a count. Failed checks do not change the exit status: the figures carry them.
set -eu

cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/seq}
mkdir -p "$out"

fail() {
    echo "benches/seq.sh: $*" >&2
    exit 1
}

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool not found"
done

rm -f "$out/tb_gl_seq.vvp" "$out/vvp.log"
iverilog -V 2>&1 | head -n 1 >"$out/version.log" || true
if ! iverilog -g2012 -Wall -s tb_gl_seq -o "$out/tb_gl_seq.vvp" \
        rtl/gl_seq.sv rtl/tb_gl_seq.sv >"$out/iverilog.log" 2>&1; then
    cat "$out/iverilog.log" >&2
    fail "compilation failed"
fi
# warnings go to the log of the command, not to the figures
if [ -s "$out/iverilog.log" ]; then
    cat "$out/iverilog.log" >&2
fi

status=0
vvp -n "$out/tb_gl_seq.vvp" >"$out/vvp.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 20 "$out/vvp.log" >&2
    fail "vvp exited with status $status"
fi

grep -qx 'END tb_gl_seq' "$out/vvp.log" || fail "no end marker in $out/vvp.log"

# the one line `NAME = N` of the bench, N a count
figure() {
    lines=$(grep -c "^$1 = " "$out/vvp.log" || true)
    [ "$lines" -eq 1 ] || fail "$lines lines '$1 = ' in $out/vvp.log, not one"
    value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$out/vvp.log")
    [ -n "$value" ] || fail "unparsed line: $(grep "^$1 = " "$out/vvp.log")"
    echo "$value"
}

failures=$(figure failures)
unknown_outputs=$(figure unknown_outputs)
checks=$(figure checks)
[ "$checks" -gt 0 ] || fail "the bench counted no checks"

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
