"""Pending list check"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROW = re.compile(r"(?P<key>[^\s:]+:[^\s:]+(?::\S*)?)(?:\t|\s{2,})\s*(?P<reason>\S.*)")
ACCURACY = re.compile(r"reference|median|unseen|period|sta_error|ccs_path|chain_path|tree_path|mapped_path|timed paths?", re.IGNORECASE)
MISSED = re.compile(r"\bmiss(es|ed|ing)?\b|\bexceed|\bover (the |its )?(limit|bound)|\bfail(s|ed|ing)?\b"
                    r"|\d\s*%|\d\s*(ps|fC|mV)\b", re.IGNORECASE)


def matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def read_rows(path):
    rows, problems, seen = [], [], set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue

        # split key and reason
        match = ROW.fullmatch(line.rstrip())
        if not match or len(match["reason"].split()) < 3:
            problems.append((number, f"not a key, two spaces and a reason of three words or more: {line.strip()}"))
            continue
        if match["key"] in seen:
            problems.append((number, f"{match['key']} stands twice"))
        seen.add(match["key"])
        rows.append((number, match["key"], match["reason"].strip()))
    return rows, problems


def load_config(path):
    """Return the configuration's name and {spec row: its name and figure}, following includes."""
    root = path.resolve().parent.parent
    name = tomllib.loads(path.read_text()).get("name", path.stem)
    specs, files, seen = {}, [path], set()
    while files:
        current = files.pop()
        if current.resolve() in seen:
            continue
        seen.add(current.resolve())
        data = tomllib.loads(current.read_text())
        for row in data.get("spec", []):
            specs[row["name"]] = f"{row['name']} {row.get('figure', '')}"
        includes = data.get("include", [])
        files += [root / include for include in ([includes] if isinstance(includes, str) else includes)]
    return name, specs


def accuracy(key, reason, name="ucell", specs=None):
    """Return the accuracy figure that the row would waive, or None.

    A row of the signoff configuration waives accuracy (the kit median, unseen points, timed paths) when
    it reaches the reference check or an accuracy spec row, or names one of them anywhere. A project row
    that names one is accepted only for a part not built yet (a reason beginning "not built yet" that
    quotes no miss or error) or a declared exclusion (a `left-out:` key, reason beginning "left out"),
    because neither has a figure in the library to waive.
    """
    owner, check, item = (key.split(":", 2) + ["", ""])[:3]
    named = ACCURACY.search(key) or ACCURACY.search(reason)

    # judge rows that signoff applies
    if matches(owner, name) or owner.startswith(name + "-"):
        if check == "reference":
            return "the kit median (reference check)"
        if check == "spec":
            pattern = item or "*"
            if specs is None and "*" in pattern:
                return f"every spec row matching {pattern}"
            covered = [text for row, text in (specs or {}).items() if matches(pattern, row)]
            hit = next((text for text in covered if ACCURACY.search(text)), None)
            if hit:
                return f"the spec row {hit.split()[0]}"
        return f"'{named[0]}'" if named else None

    # judge project rows
    if not named:
        return None
    if reason.lower().startswith("not built yet") and not MISSED.search(reason):
        return None
    if owner == "left-out" and reason.lower().startswith("left out"):
        return None
    return f"'{named[0]}', and the reason is neither a plain 'not built yet' nor a declared exclusion"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fail when the pending list waives an accuracy figure.")
    parser.add_argument("pending", type=Path)
    parser.add_argument("--config", type=Path, help="signoff configuration whose spec rows are looked up")
    arguments = parser.parse_args(argv)

    # read the list and the configuration
    for path in (arguments.pending, arguments.config):
        if path is not None and not path.is_file():
            print(f"pending check: {path} is missing", file=sys.stderr)
            return 1
    try:
        rows, problems = read_rows(arguments.pending)
        name, specs = load_config(arguments.config) if arguments.config else ("ucell", None)
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"pending check: can't read the list or its configuration ({error!r})", file=sys.stderr)
        return 1

    # judge every row
    for number, key, reason in rows:
        waived = accuracy(key, reason, name, specs)
        if waived:
            problems.append((number, f"{key} waives an accuracy figure ({waived})"))

    # report every problem
    for number, problem in sorted(problems):
        print(f"pending check: line {number}: {problem}", file=sys.stderr)
    verdict = "failed" if problems else "passed"
    print(f"pending check {verdict}: {len(rows)} rows of {arguments.pending}, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
