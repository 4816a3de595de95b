# =============================================================================
# post.py  Run folder and errors shared by the post scripts
# =============================================================================

import os
from pathlib import Path


class PostError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise PostError(f"{folder} is not a folder")
    return folder
