#!/usr/bin/env python3
"""Print the time of every bench run of a signoff run folder (build/signoff/<name>/spec/<bench>/<point>/).

The time of a run is the time from signoff writing its deck (run.sp) to ngspice's last write
to its log (run.log): the wall time of one ngspice process, one thread. ngspice 45 here reports
no CPU-time counter of its own (its `rusage time` at the end of each deck gives only the last
analysis's time), so on an unloaded core this equals the CPU time, and where signoff runs
several at once it is an upper bound. A run whose log lacks ngspice's closing line "Simulation
executed from .control section" (failed or cut short) is listed as such.

A command bench (iip3, model, conv_iq) runs several ngspice processes of its own; its time is
the wall time of the whole command, from signoff writing its command line (command.log.cmd) to
the command's last write to its log (command.log), marked "command", and each of its ngspice
runs (a run.sp and run.log in a folder of the command's run) is listed as well, marked "in
command", by the same rule as a deck's run. Its
verdict is signoff's: this listing does not say whether it passed.
Exit status 1 if no run log is found, or no run gave a time.
"""
import pathlib
import sys

DONE = "Simulation executed from .control section"


def run_time(log):
    """Seconds from the deck's writing to the log's last write, or None if the run did not finish."""
    if log.name == "command.log":
        cmd = log.with_name("command.log.cmd")
        return log.stat().st_mtime - cmd.stat().st_mtime if cmd.exists() else None
    deck = log.with_name("run.sp")
    if DONE not in log.read_text(errors="replace") or not deck.exists():
        return None
    return log.stat().st_mtime - deck.stat().st_mtime


def main(folder):
    spec = pathlib.Path(folder) / "spec"
    logs = sorted(spec.glob("*/*/run.log")) + sorted(spec.glob("*/*/command.log"))
    inner = sorted(spec.glob("*/*/*/run.log"))
    if not logs:
        print(f"bench_times: no run logs under {spec}", file=sys.stderr)
        return 1
    times = []
    print(f"{'bench':<14} {'run':<22} {'seconds':>8}")
    for log in logs:
        bench, point = log.parent.parent.name, log.parent.name
        seconds = run_time(log)
        if seconds is None:
            print(f"{bench:<14} {point:<22} {'-':>8}  run failed or cut short")
            continue
        times.append((seconds, bench, point))
        kind = "  command" if log.name == "command.log" else ""
        print(f"{bench:<14} {point:<22} {seconds:>8.1f}{kind}")
    for log in inner:
        bench, point = log.parent.parent.parent.name, log.parent.parent.name + "/" + log.parent.name
        seconds = run_time(log)
        if seconds is None:
            print(f"{bench:<14} {point:<22} {'-':>8}  in command; run failed or cut short")
            continue
        print(f"{bench:<14} {point:<22} {seconds:>8.1f}  in command")
    if not times:
        print("bench_times: no run log holds a time", file=sys.stderr)
        return 1
    longest = max(times)
    print(f"\nsum of all runs: {sum(t for t, _, _ in times) / 60:.1f} min (a deck: one ngspice thread; a command: its wall time); "
          f"longest run: {longest[0] / 60:.2f} min ({longest[1]} {longest[2]})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/livmix"))
