"""Own layout and circuit checks that signoff does not make."""
