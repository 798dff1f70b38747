"""What signoff sim left beside a run folder: its log and its exit status."""


def read_log(folder, problems):
    log = folder + ".log"
    try:
        with open(log, encoding="utf-8", errors="replace") as f:
            lines = f.read().splitlines()
    except OSError as e:
        problems.append(f"cannot read {log}: {e.strerror}")
        return []
    if not any(line.startswith("Not a sign-off.") for line in lines):
        problems.append(f"signoff sim did not finish, see {log}")
    return lines


def read_status(folder, problems):
    status = folder + ".status"
    try:
        with open(status) as f:
            return int(f.read().strip())
    except (OSError, ValueError):
        problems.append(f"no exit status in {status}")
        return None
