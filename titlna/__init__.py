"""Design support code for the titlna LNA."""
