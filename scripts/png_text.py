"""PNG text chunks."""

import struct
import zlib


def add_text(path, key, text):
    """Add a tEXt chunk after the PNG header, so the file says where it came from."""
    data = path.read_bytes()
    header_end = 8 + 4 + 4 + 13 + 4
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    path.write_bytes(data[:header_end] + chunk + data[header_end:])
