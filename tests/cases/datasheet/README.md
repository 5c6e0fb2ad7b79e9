# Part

## 2. Results

<!-- results: begin -->
old results
<!-- results: end -->

## 3. Running it
