#!/usr/bin/env python3
# ==================================================================================================
# doc_block.py  Rewrites a generated block between two markers
# ==================================================================================================
"""The generated tables and paragraphs of the README and the datasheet stand between a begin and an
end marker; the generators put their text there and leave the rest of the document as it is."""


class BlockError(Exception):
    pass


def rewrite(document, begin, end, text):
    """Puts text between the document's markers, each of which must stand there exactly once."""
    try:
        with open(document) as stream:
            content = stream.read()
    except OSError as error:
        raise BlockError(f"{document}: {error.strerror}") from None
    if content.count(begin) != 1 or content.count(end) != 1 or content.index(begin) > content.index(end):
        raise BlockError(f"{document}: markers missing ({begin} and {end}, once each and in order)")
    head, rest = content.split(begin)
    _, tail = rest.split(end)
    with open(document, "w") as stream:
        stream.write(head + begin + "\n" + text + "\n" + end + tail)
