#!/bin/bash
# benches/model_params.sh must fail, and write no parameter file, when ngspice misbehaves.
# A stand-in ngspice on the path answers every deck in one of several broken ways.
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

mkdir -p "$scratch/bin"
cat > "$scratch/bin/ngspice" << 'EOF'
#!/bin/bash
# stand-in: $BROKEN_MODE picks the fault
deck=${2:-}
case $BROKEN_MODE in
    garbled)
        echo "mp op vcm_v 1.24615"
        echo "mp op slicer_cm_v 1.3O911"
        echo "mp op ctle1_cm_v 1.30980"
        echo "mp op ctle2_cm_v 1.30434"
        printf 'Variables:\n\t0\tv(vdd)\tvoltage\nValues:\n 0\t1.8\n' > front_end_op.raw
        ;;
    status)
        echo "mp op ctle1_cm_v 1.30980"
        echo "mp op ctle2_cm_v 1.30434"
        exit 1
        ;;
    error)
        echo "mp op ctle1_cm_v 1.30980"
        echo "mp op ctle2_cm_v 1.30434"
        echo "Error: measure  out_v  find(FIND) : bad syntax of WHEN" >&2
        ;;
    no_raw)
        echo "mp op ctle1_cm_v 1.30980"
        echo "mp op ctle2_cm_v 1.30434"
        ;;
    failed_check)
        echo "mp op ctle1_cm_v 1.30980"
        echo "mp op ctle2_cm_v 1.30434"
        printf 'Variables:\n\t0\tv(vdd)\tvoltage\nValues:\n 0\t1.8\n' > front_end_op.raw
        [ "$deck" = fe_op.sp ] || echo "mp fail no ck_d edge for code 12"
        ;;
    meas_failed)
        echo "mp op ctle1_cm_v 1.30980"
        echo "mp op ctle2_cm_v 1.30434"
        printf 'Variables:\n\t0\tv(vdd)\tvoltage\nValues:\n 0\t1.8\n' > front_end_op.raw
        [ "$deck" = fe_op.sp ] || echo " meas tran rise when v(ck_d)=9.0e-01 rise=1 failed!"
        ;;
esac
exit 0
EOF
chmod +x "$scratch/bin/ngspice"

touch "$scratch/header.spice" "$scratch/cells.spice"
failures=0
for mode in garbled status error no_raw failed_check meas_failed unset; do
    run_dir=$scratch/run_$mode
    mkdir -p "$run_dir"
    if [ "$mode" = unset ]; then
        output=$(cd "$root" && PATH="$scratch/bin:$PATH" BROKEN_MODE=garbled bash benches/model_params.sh 2>&1)
    else
        output=$(cd "$root" && PATH="$scratch/bin:$PATH" BROKEN_MODE=$mode SIGNOFF_DIR=$run_dir \
            SIGNOFF_HEADER=$scratch/header.spice SIGNOFF_NETLIST=$scratch/cells.spice \
            SIGNOFF_CORNER=tt_27C_1v80 SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 bash benches/model_params.sh 2>&1)
    fi
    status=$?
    if [ "$status" -eq 0 ] || [ -e "$run_dir/model_params.txt" ]; then
        echo "FAIL $mode: exit status $status, parameter file $( [ -e "$run_dir/model_params.txt" ] && echo written || echo absent)"
        echo "$output" | tail -5
        failures=$((failures + 1))
    else
        echo "ok   $mode: $(echo "$output" | grep model_params | tail -1)"
    fi
done
exit $((failures > 0))
