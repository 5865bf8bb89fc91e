# Test document

No markers here.
