#!/bin/sh
# Decap bench: capacitance VPWR-VGND of each extracted voltdom__decap_<n> (build/spice/*.pex.spice), per cell and per site.
# Usage (repo root, cells built first): bench/decap_cap.sh [cell ...]   default: voltdom__decap_4 voltdom__decap_8
# Method: VPWR = 1.8 V DC + 1 V AC, VPB tied to VPWR, VGND = VNB = 0; C = Im(I)/(2 pi f) at 10 MHz (low-frequency
# value); C at 100 MHz and 1 GHz and the series resistance Re(Z) at 1 GHz show the loss of charging each gate
# through the other device's channel (cross-coupled decap). One ngspice session per cell: with several decaps in one
# deck the 1 GHz figures moved by ~4 % (10 MHz figures did not), so each cell is simulated alone (~4 s each).
# Prints "PASS|FAIL decap_cap <cell> ..." lines (also into build/results/decap_cap.res); accepted range 2.0..3.0 fF per site at 10 MHz (tt, 1.8 V).
set -e
: "${PDK_ROOT:=/opt/pdk}"
top=$(cd "$(dirname "$0")/.." && pwd)
cells=${*:-"voltdom__decap_4 voltdom__decap_8"}
lo=2.0 hi=3.0
mkdir -p "$top/build/results"; res=$top/build/results/decap_cap.res; : > "$res"
# Port order check: the subckt line of each .pex.spice must read VGND VPWR VPB VNB
for c in $cells; do
  grep -q "^.subckt $c VGND VPWR VPB VNB\$" "$top/build/spice/$c.pex.spice" || { echo "FAIL decap_cap $c port order changed" | tee -a "$res"; exit 1; }
done
for c in $cells; do
  deck=$(mktemp /tmp/decap_cap.XXXXXX.spice)
  {
    echo "* voltdom decap capacitance bench"
    echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
    echo ".include $top/build/spice/$c.pex.spice"
    {
      echo "X$c 0 p_$c p_$c 0 $c"            # ports: VGND VPWR VPB VNB (Magic's order in the .pex.spice)
      echo "V$c p_$c 0 dc 1.8 ac 1"
    }
    echo ".options num_threads=${NGSPICE_THREADS:-1}"
    echo ".control"
    echo "op"
    echo "ac dec 1 10meg 1g"
    {
      n=${c##*_}
      echo "let c$n = -imag(i(V$c)) / (2*pi*real(frequency))"
      echo "let r$n = real(-1 / i(V$c))"
      echo "echo RESULT $c $n \$&c$n \$&r$n"
    }
    echo ".endc"
    echo ".end"
  } > "$deck"
  out=$(ngspice -b "$deck" 2>/dev/null | awk -v lo=$lo -v hi=$hi '/^RESULT/ {
    # fields: cell sites C(10M) C(100M) C(1G) ESR(10M) ESR(100M) ESR(1G)
    ps = $4 * 1e15 / $3
    v = (ps >= lo && ps <= hi) ? "PASS" : "FAIL"
    printf "%s decap_cap %s C=%.2f fF per_site=%.2f fF (range %s..%s); C(100MHz)=%.2f fF C(1GHz)=%.2f fF ESR(1GHz)=%.0f ohm\n", \
      v, $2, $4 * 1e15, ps, lo, hi, $5 * 1e15, $6 * 1e15, $9 }')
  [ -n "$out" ] || out="FAIL decap_cap $c ngspice gave no result"
  echo "$out" | tee -a "$res"
  rm -f "$deck"
done
