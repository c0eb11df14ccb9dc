#!/usr/bin/env bash
# Single-node Slurm cluster: the job array must publish the local run's libraries byte for byte
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
omleak=$root/build/cmake/omleak
config=${SLURM_CONFIG:-tests/cases/slurm/small.toml}
sections=${SLURM_SECTIONS:-tt ss}
jobs=${JOBS:-$(nproc)}
local_out=build/slurm-local
local_lib=$local_out/lib
polls=${SLURM_POLLS:-400}
cluster=$root/build/slurm-cluster
host=$(hostname -s)

for tool in slurmctld slurmd sbatch squeue scontrol scancel sinfo; do
  command -v "$tool" >/dev/null || { echo "slurm: missing tool: $tool" >&2; exit 1; }
done
[ -x "$omleak" ] || { echo "slurm: $omleak is missing; build omleak first" >&2; exit 1; }
section_options=()
for section in $sections; do section_options+=(--section "$section"); done

# Characterise the same library locally, to compare with
echo "slurm: characterising $config locally in $local_out"
rm -rf "$local_out"
mkdir -p "$local_out"
"$omleak" -j "$jobs" --config "$config" --out "$local_out" characterise "${section_options[@]}" > "$local_out/characterise.out"
tail -n 1 "$local_out/characterise.out"

# Write the cluster's configuration and key
echo "slurm: writing a one-node cluster in $cluster"
rm -rf "$cluster" build/cluster build/cluster-down build/cluster-broken
mkdir -p "$cluster/state" "$cluster/spool"
cat > "$cluster/slurm.conf" <<EOF
ClusterName=omleak
SlurmctldHost=$host
SlurmUser=root
SlurmdUser=root
AuthType=auth/slurm
CredType=cred/slurm
ProctrackType=proctrack/linuxproc
TaskPlugin=task/none
SelectType=select/cons_tres
SelectTypeParameters=CR_CPU
MpiDefault=none
ReturnToService=2
StateSaveLocation=$cluster/state
SlurmdSpoolDir=$cluster/spool
SlurmctldPidFile=$cluster/slurmctld.pid
SlurmdPidFile=$cluster/slurmd.pid
SlurmctldLogFile=$cluster/slurmctld.log
SlurmdLogFile=$cluster/slurmd.log
SlurmctldPort=16817
SlurmdPort=16818
JobCompType=jobcomp/none
AccountingStorageType=accounting_storage/none
JobAcctGatherType=jobacct_gather/none
MinJobAge=3600
NodeName=$host CPUs=$(nproc) State=UNKNOWN
PartitionName=omleak Nodes=$host Default=YES MaxTime=INFINITE State=UP
EOF
head -c 1024 /dev/urandom > "$cluster/slurm.key"
chmod 600 "$cluster/slurm.key"
export SLURM_CONF=$cluster/slurm.conf

# Stop both daemons by their pid files, also when a check fails
stop() {
  for daemon in slurmd slurmctld; do
    pidfile=$cluster/$daemon.pid
    [ -f "$pidfile" ] || continue
    pid=$(cat "$pidfile")
    echo "slurm: stopping $daemon ($pid)"
    kill "$pid" 2>/dev/null || true
    for _ in $(seq 1 30); do
      kill -0 "$pid" 2>/dev/null || break
      sleep 1
    done
    kill -9 "$pid" 2>/dev/null || true
    rm -f "$pidfile"
  done
}
trap stop EXIT

status=0
fail() {
  echo "slurm: FAIL: $*" >&2
  status=1
}

# Submit with no controller running: a clear error naming sbatch, and nothing published
echo "slurm: submitting while no controller runs"
if "$omleak" --config "$config" --out build/cluster-down characterise --slurm --submit "${section_options[@]}" \
    > build/cluster-down.out 2>&1; then
  fail "submitting without a controller succeeded"
fi
cat build/cluster-down.out
grep -q "sbatch --parsable" build/cluster-down.out || fail "the error does not name the sbatch command"
[ ! -d build/cluster-down/lib ] || fail "a failed submission published libraries"

# Start the controller and the node
echo "slurm: starting slurmctld and slurmd"
slurmctld -f "$SLURM_CONF"
slurmd -f "$SLURM_CONF"
state=""
for _ in $(seq 1 60); do
  state=$(sinfo -h -o %T 2>/dev/null || true)
  [ "$state" = idle ] && break
  sleep 1
done
if [ "$state" != idle ]; then
  echo "slurm: the node is not idle but \"$state\"" >&2
  tail -n 20 "$cluster/slurmctld.log" "$cluster/slurmd.log" >&2 || true
  exit 1
fi

# Job ids from omleak's submit line
job_ids() {
  sed -n 's/^slurm: array job \([0-9]*\), collect job \([0-9]*\) .*/\1 \2/p' "$1"
}

# States of a job or of every task of an array
job_states() {
  scontrol show job "$1" 2>/dev/null | grep -o 'JobState=[A-Z_]*' | cut -d= -f2 | sort | uniq -c | xargs || true
}

# Wait, by a bounded count of polls, until the array has left the queue and the collect job
# has ended or waits on a dependency that can no longer be met
wait_for() {
  local array=$1 collect=$2
  for _ in $(seq 1 "$polls"); do
    if [ -z "$(squeue -h -j "$array" -o %i 2>/dev/null)" ]; then
      [ -z "$(squeue -h -j "$collect" -o %i 2>/dev/null)" ] && return 0
      squeue -h -j "$collect" -o %r 2>/dev/null | grep -q DependencyNeverSatisfied && return 0
    fi
    sleep 3
  done
  return 1
}

# The array of the listed sections, collected and published
echo "slurm: submitting the array for sections $sections"
start=$SECONDS
"$omleak" --config "$config" --out build/cluster characterise --slurm --submit "${section_options[@]}" \
  | tee build/cluster.out
read -r array collect < <(job_ids build/cluster.out)
[ -n "${collect:-}" ] || { echo "slurm: no job ids in build/cluster.out" >&2; exit 1; }
grep -q "^slurm: [0-9]* array tasks (.*-2 .*)" build/cluster.out || fail "the array holds no second part of a section"
wait_for "$array" "$collect" || fail "the jobs had not ended after $polls polls"
wall=$((SECONDS - start))
echo "slurm: array $array: $(job_states "$array"); collect $collect: $(job_states "$collect")"
for log in build/cluster/slurm/logs/*.log; do
  echo "--- $log"
  tail -n 3 "$log"
done
[ "$(job_states "$collect")" = "1 COMPLETED" ] || fail "the collect job did not complete"

# Every library of those sections byte for byte as the local run's, and no other
compared=0
for section in $sections; do
  for lib in "$local_lib"/"${section}"_*/omleak__*.lib; do
    [ -f "$lib" ] || continue
    corner=$(basename "$(dirname "$lib")")
    cluster_lib=build/cluster/lib/$corner/omleak__$corner.lib
    if [ ! -f "$cluster_lib" ]; then
      fail "$corner was not published by the cluster run"
    elif cmp -s "$lib" "$cluster_lib"; then
      compared=$((compared + 1))
    else
      fail "$corner differs from the local run"
    fi
  done
done
published=$(find build/cluster/lib -name 'omleak__*.lib' 2>/dev/null | wc -l)
[ "$published" -eq "$compared" ] || fail "the cluster run published $published libraries, $compared of them compared"
[ "$compared" -gt 0 ] || fail "no library was compared"
echo "slurm: $compared libraries byte-identical to $local_lib; the cluster run took $wall s from submission"

# A failing task: the collect job never starts, and the collect script run outside Slurm names the task
echo "slurm: submitting an array with a section whose models cannot be read"
"$omleak" --config tests/cases/slurm/broken_section.toml --out build/cluster-broken characterise --slurm --submit \
  | tee build/cluster-broken.out
read -r array collect < <(job_ids build/cluster-broken.out)
[ -n "${collect:-}" ] || { echo "slurm: no job ids in build/cluster-broken.out" >&2; exit 1; }
wait_for "$array" "$collect" || fail "the broken array had not ended after $polls polls"
echo "slurm: array $array: $(job_states "$array"); collect $collect: $(job_states "$collect")"
case "$(job_states "$array")" in
  *FAILED*) ;;
  *) fail "no task of the broken array failed" ;;
esac
[ "$(job_states "$collect")" != "1 COMPLETED" ] || fail "the collect job ran after a failed task"
scancel "$collect" 2>/dev/null || true
if bash build/cluster-broken/slurm/collect.sh > build/cluster-broken-collect.out 2>&1; then
  fail "the collect script published after a failed task"
fi
cat build/cluster-broken-collect.out
grep -q "array task 1 (run broken-1) left no result table; see its log .*run-1.log" build/cluster-broken-collect.out \
  || fail "the collect script does not name the failed task and its log"
[ ! -d build/cluster-broken/lib ] || fail "the broken array published libraries"

exit $status
