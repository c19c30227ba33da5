import os
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git work tree)"
    return f"{head} with uncommitted changes" if changes else head


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def quoter(literal):
    return (lambda text: f"``{text}``") if literal else (lambda text: text)


def run_label(command, run_name, literal=False):
    """The run's name, followed by its command where the two differ."""
    quote = quoter(literal)
    return quote(run_name) if run_name == command else f"{quote(run_name)} ({quote(command)})"


def seed_text(seeds):
    seeds = sorted(seeds)
    if seeds == list(range(seeds[0], seeds[0] + len(seeds))):
        return f"seeds {seeds[0]} to {seeds[-1]}"
    return "seeds " + ", ".join(str(seed) for seed in seeds)


def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def temporary(path):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, name = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    os.close(handle)
    os.chmod(name, 0o644)
    return Path(name)


def write_together(files):
    """Writes each (path, fill) pair through a temporary file beside its path, where fill(temporary)
    writes the content, and renames them only when every one is complete."""
    staged = []
    try:
        for path, fill in files:
            path = Path(path)
            staged.append((temporary(path), path))
            fill(staged[-1][0])
        for staging, path in staged:
            os.replace(staging, path)
    finally:
        for staging, _ in staged:
            staging.unlink(missing_ok=True)
    return tuple(path for _, path in staged)


def save_figure(figure, title, path, fontsize=7):
    """Titles a matplotlib figure with the run that made it and writes it as PNG without a
    software stamp, so that the same run gives the same file."""
    from matplotlib import pyplot

    figure.suptitle(title, fontsize=fontsize, wrap=True)
    figure.tight_layout()
    figure.savefig(path, format="png", dpi=110, metadata={"Software": None})
    pyplot.close(figure)
