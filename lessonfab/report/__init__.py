"""Generated reports (Markdown tables a person reads)."""
