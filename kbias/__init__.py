"""kunzite-bias: sizing and measurement code (numpy)."""
