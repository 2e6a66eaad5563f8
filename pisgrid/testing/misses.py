"""Listed misses for pytest"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import pytest

PREFIX = "miss:"
PERMISSION = "miss:*"
DEFAULT_PENDING = Path("signoff", "pending")


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int

    @property
    def node_id(self) -> str:
        return self.key.removeprefix(PREFIX)

    @property
    def file(self) -> str:
        return self.node_id.split("::", 1)[0]


def parse_rows(text: str, source: str) -> list[Row]:
    """Every row of a pending list, checked for form; the miss rows are checked further."""
    rows = []
    seen: dict[str, Row] = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        where = f"{source}:{number}"
        words = stripped.split(None, 1)
        if len(words) < 2:
            raise PendingError(f"{where}: cannot parse {stripped!r}, a row is a key, white space and a reason")
        key, reason = words[0], words[1].strip()
        if ":" not in key or key.startswith(":") or key.endswith(":"):
            raise PendingError(f"{where}: cannot parse {stripped!r}, the key {key!r} is not NAME:CHECK[:ITEM]")
        row = Row(key, reason, number)

        if key.startswith(PREFIX) and key != PERMISSION:
            if "*" in key:
                raise PendingError(f"{where}: {key} holds a wildcard, a miss row must name one test by its node id")
            if "::" not in row.node_id or not row.file:
                raise PendingError(f"{where}: {key} is not a pytest node id (tests/FILE.py::TEST)")
            if key in seen:
                raise PendingError(f"{where}: {key} is listed again, first on line {seen[key].line}")
            seen[key] = row
        rows.append(row)
    return rows


def read_rows(path: Path, source: str) -> list[Row]:
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PendingError(f"{source} is missing ({path}), so the listed misses cannot be marked") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{source} cannot be read: {error}") from None
    return parse_rows(text, source)


def miss_rows(rows: list[Row]) -> list[Row]:
    return [row for row in rows if row.key.startswith(PREFIX) and row.key != PERMISSION]


def _inside(path: Path, scope: Path) -> bool:
    return path == scope or scope in path.parents


class ListedMisses:
    def __init__(self, config: pytest.Config, rows: list[Row], source: str):
        self.config = config
        self.source = source
        self.rows = {row.node_id: row for row in miss_rows(rows)}
        self.unchecked: list[Row] = []

        # Split the arguments into whole paths and node selections
        base = config.invocation_params.dir
        self.scopes = []
        selections = False
        for argument in config.args:
            path, selector, _ = str(argument).partition("::")
            if selector:
                selections = True
            else:
                self.scopes.append(Path(base, path).resolve())

        # Decide whether every test path of the project is collected
        root = config.rootpath
        targets = [Path(found).resolve() for pattern in config.getini("testpaths")
                   for found in sorted(root.glob(pattern))] or [root.resolve()]
        covered = all(any(_inside(target, scope) for scope in self.scopes) for target in targets)
        # --lf skips whole files at collection, so such a run is treated as a subset.
        self.whole = covered and not selections and not config.getoption("lf", False)

    def _must_collect(self, row: Row) -> bool:
        if self.whole:
            return True
        path = Path(self.config.rootpath, row.file).resolve()
        return not path.is_file() or any(_inside(path, scope) for scope in self.scopes)

    def pytest_report_header(self) -> str:
        kind = "whole run, every row is checked" if self.whole else "subset run, rows of other files are not checked"
        return f"listed misses: {len(self.rows)} miss rows in {self.source} ({kind})"

    # Mark before -k, -m and --deselect drop items, so a deselected test still counts as collected
    @pytest.hookimpl(tryfirst=True)
    def pytest_collection_modifyitems(self, session: pytest.Session, items: list[pytest.Item]) -> None:
        collected = {item.nodeid: item for item in items}
        for node_id, row in self.rows.items():
            if node_id in collected:
                marker = pytest.mark.xfail(raises=AssertionError, strict=True, reason=row.reason)
                collected[node_id].add_marker(marker, append=False)

        # A collection error fails the run by itself and leaves its tests out, so the rows wait for a clean collection.
        if session.testsfailed:
            return

        dangling = []
        for node_id, row in self.rows.items():
            if node_id in collected:
                continue
            if self._must_collect(row):
                dangling.append(f"{self.source}:{row.line}: {row.key} names no collected test, "
                                "remove the row or correct its node id")
            else:
                self.unchecked.append(row)
        if dangling:
            raise pytest.UsageError(*dangling)

    # Fail a listed miss that was skipped, because a skip would hide it
    @pytest.hookimpl(wrapper=True)
    def pytest_runtest_makereport(self, item: pytest.Item, call: pytest.CallInfo):
        report = yield
        row = self.rows.get(item.nodeid)
        if row is not None and report.skipped and not hasattr(report, "wasxfail"):
            report.outcome = "failed"
            report.longrepr = f"{row.key} is a listed miss and must run, but it was skipped: {report.longrepr}"
        return report

    def pytest_terminal_summary(self, terminalreporter) -> None:
        if self.unchecked:
            terminalreporter.write_sep("-", "listed misses")
            terminalreporter.write_line("Not checked, because this run does not collect their files "
                                        "(a whole run checks every row):")
            for row in self.unchecked:
                terminalreporter.write_line(f"  {row.key}")


def pytest_addoption(parser: pytest.Parser) -> None:
    parser.addoption("--pending", metavar="PATH", default=None,
                     help="pending list whose miss: rows are marked as expected failures "
                          "(default: signoff/pending under the root directory)")


def pytest_configure(config: pytest.Config) -> None:
    option = config.getoption("pending")
    if option:
        path = Path(config.invocation_params.dir, option)
        source = option
    else:
        path = config.rootpath / DEFAULT_PENDING
        source = DEFAULT_PENDING.as_posix()

    try:
        rows = read_rows(path, source)
    except PendingError as error:
        raise pytest.UsageError(str(error)) from None
    config.pluginmanager.register(ListedMisses(config, rows, source), "pisgrid-listed-misses")
