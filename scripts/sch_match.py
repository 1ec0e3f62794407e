#!/usr/bin/env python3
"""Match leaf schematics against the same cells at a git revision.

    python3 scripts/sch_match.py REV CELL...

For each cell, netlists xschem/CELL.sch as it stands at revision REV the way `make netlists` does (xschem with
the project's xschemrc, top level as a subcircuit, a private HOME) and compares it with this tree's
build/netlist/CELL.spice (`make netlists`):
  1. this tree's xschem log has no warning or error,
  2. the .subckt lines are equal (the same ports in the same order: decks connect by position),
  3. netgen (`netgen -batch lvs` with the kit's setup file) reports that the circuits match uniquely,
  4. the device lines are equal once sorted (the same instances, nets by name, and parameters).
Prints one line a cell and `sch-match: N of M cells match`; exits 1 if any check fails or cannot run.
"""
import os
import re
import shutil
import subprocess
import sys
import tarfile
import io

BUILD = 'build/sch_match'
XSCHEM_TCL = 'set undo_type memory; set top_is_subckt 1'


def fail(msg):
    print('sch-match: ' + msg)
    sys.exit(1)


def run(cmd, log, env=None, timeout=300):
    with open(log, 'w') as fh:
        try:
            return subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=env, timeout=timeout).returncode
        except subprocess.TimeoutExpired:
            fh.write('\ntimed out after %d s\n' % timeout)
            return -1


def cards(path):
    """The .subckt lines and the sorted device lines of a netlist (continuations joined)."""
    text = open(path).read().replace('\n+', ' ')
    sub, devs = [], []
    for line in text.splitlines():
        line = ' '.join(line.split())
        if line.lower().startswith('.subckt'):
            sub.append(line)
        elif line and line[0] in 'XxMmCcRr':
            devs.append(line)
    return sub, sorted(devs)


def main():
    if len(sys.argv) < 3:
        fail('usage: sch_match.py REV CELL...')
    rev, cells = sys.argv[1], sys.argv[2:]
    for tool in ('git', 'xschem', 'netgen'):
        if not shutil.which(tool):
            fail(tool + ' not found')
    pdk_root, pdk = os.environ.get('PDK_ROOT'), os.environ.get('PDK')
    if not pdk_root or not pdk:
        fail('PDK_ROOT and PDK must be set')
    setup = os.path.join(pdk_root, pdk, 'libs.tech', 'netgen', pdk + '_setup.tcl')
    if not os.path.isfile(setup):
        fail('no netgen setup file ' + setup)
    r = subprocess.run(['git', 'rev-parse', '--verify', rev + '^{commit}'], capture_output=True, text=True)
    if r.returncode:
        fail('no revision ' + rev)
    commit = r.stdout.strip()
    r = subprocess.run(['git', 'rev-parse', '--short', 'HEAD'], capture_output=True, text=True)
    dirty = subprocess.run(['git', 'status', '--porcelain', 'xschem'], capture_output=True, text=True).stdout
    print('sch-match: %s (%s) against the working tree at %s%s' %
          (rev, commit[:7], r.stdout.strip(), ' with xschem/ changed' if dirty.strip() else ''))

    work = os.path.abspath(BUILD)
    shutil.rmtree(work, ignore_errors=True)
    old_dir = os.path.join(work, 'old')
    home = os.path.join(work, 'home')
    os.makedirs(os.path.join(home, '.xschem'))
    os.makedirs(os.path.join(work, 'netgen'))
    tar = subprocess.run(['git', 'archive', commit, 'xschem'], capture_output=True)
    if tar.returncode:
        fail('git archive %s xschem failed' % commit[:7])
    tarfile.open(fileobj=io.BytesIO(tar.stdout)).extractall(old_dir)
    env = dict(os.environ, HOME=home)

    good = 0
    for cell in cells:
        sch = os.path.join(old_dir, 'xschem', cell + '.sch')
        new = os.path.join('build', 'netlist', cell + '.spice')
        new_log = os.path.join('build', 'xschem_home', cell + '.log')
        old = os.path.join(old_dir, cell + '.spice')
        problems = []
        if not os.path.isfile(sch):
            problems.append('no xschem/%s.sch at %s' % (cell, commit[:7]))
        if not os.path.isfile(new) or not os.path.isfile(new_log):
            problems.append('no %s or its log (run make netlists)' % new)
        if not problems:
            run(['xschem', '--rcfile', os.path.join(old_dir, 'xschem', 'xschemrc'), '-n', '-s', '-q', '-x',
                 '--tcl', XSCHEM_TCL, '-o', old_dir, sch], os.path.join(work, cell + '.old.log'), env=env)
            if not os.path.isfile(old) or not re.search(r'^\.subckt %s ' % cell, open(old).read(), re.M):
                problems.append('xschem wrote no .subckt %s from the old schematic' % cell)
        if not problems:
            warn = [l.strip() for l in open(new_log) if re.search(r'warn|error', l, re.I)]
            if warn:
                problems.append('xschem log: ' + warn[0])
            (sub_o, dev_o), (sub_n, dev_n) = cards(old), cards(new)
            if sub_o != sub_n:
                problems.append('ports differ: %s | %s' % (sub_o, sub_n))
            report = os.path.join(work, 'netgen', cell + '.out')
            rc = run(['netgen', '-batch', 'lvs', '%s %s' % (old, cell), '%s %s' % (new, cell), setup, report],
                     os.path.join(work, 'netgen', cell + '.log'))
            text = open(report).read() if os.path.isfile(report) else ''
            if rc != 0 or 'Final result: Circuits match uniquely.' not in text:
                problems.append('netgen: no unique match (rc %d, see %s)' % (rc, report))
            if dev_o != dev_n:
                diff = sorted(set(dev_o) ^ set(dev_n))
                problems.append('%d device lines differ, first: %s' % (len(diff), diff[0][:100] if diff else 'count'))
        if problems:
            print('%-14s FAIL: %s' % (cell, '; '.join(problems)))
        else:
            good += 1
            print('%-14s %3d devices: ports equal, netgen "Circuits match uniquely.", device lines equal'
                  % (cell, len(dev_n)))
    print('sch-match: %d of %d cells match' % (good, len(cells)))
    sys.exit(0 if good == len(cells) else 1)


if __name__ == '__main__':
    main()
