"""fundq-slice benches and measurements."""
