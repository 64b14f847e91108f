"""Plot files"""

from pathlib import Path


def save(figure, path):
    """Write a small PNG without the software's stamp, so that a rerun gives the same file."""
    import matplotlib.pyplot as plt
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)
