# Part

## 4. Rows

<!-- rows by corner: begin -->
old table
<!-- rows by corner: end -->

## 5. Next
