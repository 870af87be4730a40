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


def read_text(path):
    """Every tEXt chunk of a PNG, by key."""
    data = path.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise ValueError(f"{path} is not a PNG")
    chunks, offset = {}, 8
    while offset + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        if kind == b"tEXt" and b"\0" in body:
            key, text = body.split(b"\0", 1)
            chunks[key.decode("latin-1")] = text.decode("latin-1")
        offset += 12 + length
    return chunks
