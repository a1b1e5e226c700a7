# Sizings quoted by a document, for the document test

A figure of the committed sizing (sizing 0123456789ab) is named right.
A figure of an earlier sizing 5d75070e13d2 is stale.
A digest cut short, sizing 5d75070e13, is garbled.
Two on one line: sizing 0123456789ab, then sizing aaaaaaaaaaaa.
The word sizing alone, or "sizing S_inv 1.2", names no digest.
