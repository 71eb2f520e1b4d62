sequential = true
