"""Split-feedback noise-canceling LNA: sizing and bench measurements."""
