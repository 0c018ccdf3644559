# ------------------------------------------------------------------
# files.py    Whole-file writes for generated views
# ------------------------------------------------------------------

import os
import tempfile


def replace(out, text):
    """Write text to out in one rename, so a failed run never leaves part of a file."""
    folder = os.path.dirname(os.path.abspath(out))
    os.makedirs(folder, exist_ok=True)
    handle, partial = tempfile.mkstemp(dir=folder, prefix=f".{os.path.basename(out)}.", suffix=".partial")
    try:
        with os.fdopen(handle, "w", encoding="ascii", newline="\n") as stream:
            stream.write(text)
        # mkstemp makes the file private; views are read by other tools and users
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(partial, 0o666 & ~umask)
        os.replace(partial, out)
    except BaseException:
        if os.path.exists(partial):
            os.remove(partial)
        raise
