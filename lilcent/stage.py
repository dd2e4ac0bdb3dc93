import os
import shutil
import tempfile
from contextlib import contextmanager
from pathlib import Path


class FolderError(Exception):
    pass


def check(folder, targets):
    """Refuse a build folder that has a file where a folder must be, or a folder where a file must be."""
    folder = Path(folder)
    for target in targets:
        path = folder / target
        for parent in reversed(path.parents):
            if parent.exists() and not parent.is_dir():
                raise FolderError(f"{parent} is a file where a folder must be; move it away or name "
                                  "another folder with --build-dir")
        if path.is_dir():
            raise FolderError(f"{path} is a folder where a file must be; move it away")


def _missing(folder):
    """The folders that making folder would create, outermost first."""
    created = []
    for path in [folder, *folder.parents]:
        if path.exists():
            break
        created.insert(0, path)
    return created


@contextmanager
def staged(folder):
    """A scratch folder inside folder whose files replace those of folder only when the block succeeds."""
    folder = Path(folder)
    created = _missing(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        scratch = Path(tempfile.mkdtemp(prefix=".stage-", dir=folder))
    except OSError as error:
        _remove_empty(created)
        raise FolderError(f"cannot write {folder}: {error.strerror}") from None
    done = False
    try:
        yield scratch
        for path in sorted(scratch.rglob("*")):
            if path.is_file():
                target = folder / path.relative_to(scratch)
                target.parent.mkdir(parents=True, exist_ok=True)
                os.replace(path, target)
        done = True
    except OSError as error:
        where = error.filename or folder
        raise FolderError(f"cannot write {where}: {error.strerror}") from None
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
        if not done:
            _remove_empty(created)


def _remove_empty(created):
    for path in reversed(created):
        try:
            path.rmdir()
        except OSError:
            break
