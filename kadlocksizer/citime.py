import csv
import io
import json
from pathlib import Path

from kadlocksizer.errors import ToolError


class ReportError(ToolError):
    pass


def check_seconds(report_path):
    path = Path(report_path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise ReportError(f"{path}: cannot read the signoff report ({error.strerror})") from error
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: the signoff report is not JSON ({error.msg})") from error
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not checks:
        raise ReportError(f"{path}: the signoff report has no checks section")
    rows = []
    for name, check in checks.items():
        seconds = check.get("seconds") if isinstance(check, dict) else None
        if isinstance(seconds, bool) or not isinstance(seconds, (int, float)):
            raise ReportError(f"{path}: check '{name}' has no seconds")
        rows.append((name, check.get("status", ""), float(seconds)))
    return report.get("verdict", ""), rows


def table(report_path):
    verdict, rows = check_seconds(report_path)
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["check", "status", "seconds"])
    for name, status, seconds in rows:
        writer.writerow([name, status, f"{seconds:.1f}"])
    writer.writerow(["total", verdict, f"{sum(row[2] for row in rows):.1f}"])
    return text.getvalue()
