#include "liberty/function.hpp"

#include <cctype>
#include <stdexcept>

namespace crossrun::liberty {

class FunctionParser {
 public:
  FunctionParser(Function& function, const std::string& text) : function_(function), text_(text) {}

  int parse() {
    int root = parse_or();
    skip_blanks();
    if (at_ < text_.size()) fail("unexpected '" + std::string(1, text_[at_]) + "'");
    return root;
  }

 private:
  [[noreturn]] void fail(const std::string& message) const {
    throw std::runtime_error("function \"" + text_ + "\" at character " + std::to_string(at_ + 1) + ": " + message);
  }
  void skip_blanks() {
    while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
  }
  static bool name_character(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']' || c == '.';
  }
  int add(Function::Node node) {
    function_.nodes_.push_back(std::move(node));
    return static_cast<int>(function_.nodes_.size()) - 1;
  }
  int binary(char op, int left, int right) {
    Function::Node node;
    node.op = op;
    node.left = left;
    node.right = right;
    return add(node);
  }

  int parse_or() {
    int left = parse_and();
    while (true) {
      skip_blanks();
      if (at_ < text_.size() && (text_[at_] == '+' || text_[at_] == '|')) {
        ++at_;
        left = binary('+', left, parse_and());
      } else {
        return left;
      }
    }
  }

  // an operand that starts right after blanks is an AND as well
  bool operand_follows() {
    skip_blanks();
    if (at_ >= text_.size()) return false;
    char c = text_[at_];
    return c == '(' || c == '!' || name_character(c);
  }

  int parse_and() {
    int left = parse_xor();
    while (true) {
      skip_blanks();
      if (at_ < text_.size() && (text_[at_] == '*' || text_[at_] == '&')) {
        ++at_;
        left = binary('*', left, parse_xor());
      } else if (operand_follows()) {
        left = binary('*', left, parse_xor());
      } else {
        return left;
      }
    }
  }

  int parse_xor() {
    int left = parse_not();
    while (true) {
      skip_blanks();
      if (at_ < text_.size() && text_[at_] == '^') {
        ++at_;
        left = binary('^', left, parse_not());
      } else {
        return left;
      }
    }
  }

  int parse_not() {
    skip_blanks();
    if (at_ < text_.size() && text_[at_] == '!') {
      ++at_;
      return invert(parse_not());
    }
    int operand = parse_primary();
    while (at_ < text_.size() && text_[at_] == '\'') {
      ++at_;
      operand = invert(operand);
    }
    return operand;
  }

  int invert(int operand) {
    Function::Node node;
    node.op = '!';
    node.left = operand;
    return add(node);
  }

  int parse_primary() {
    skip_blanks();
    if (at_ >= text_.size()) fail("an operand is missing");
    char c = text_[at_];
    if (c == '(') {
      ++at_;
      int inner = parse_or();
      skip_blanks();
      if (at_ >= text_.size() || text_[at_] != ')') fail("')' is missing");
      ++at_;
      return inner;
    }
    if (!name_character(c)) fail("unexpected '" + std::string(1, c) + "'");
    std::size_t start = at_;
    while (at_ < text_.size() && name_character(text_[at_])) ++at_;
    Function::Node node;
    node.name = text_.substr(start, at_ - start);
    if (node.name == "0" || node.name == "1") {
      node.op = 'c';
      node.value = node.name == "1";
    } else if (std::isdigit(static_cast<unsigned char>(node.name.front()))) {
      fail("'" + node.name + "' is neither a name nor 0 or 1");
    } else {
      node.op = 'n';
    }
    return add(node);
  }

  Function& function_;
  const std::string& text_;
  std::size_t at_ = 0;
};

Function Function::parse(const std::string& text) {
  Function function;
  function.text_ = text;
  FunctionParser parser(function, function.text_);
  function.root_ = parser.parse();
  return function;
}

bool Function::evaluate(const std::map<std::string, bool>& levels) const {
  if (root_ < 0) throw std::runtime_error("an empty function has no value");
  return evaluate(root_, levels);
}

bool Function::evaluate(int index, const std::map<std::string, bool>& levels) const {
  const Node& node = nodes_.at(index);
  switch (node.op) {
    case 'n': {
      auto found = levels.find(node.name);
      if (found == levels.end()) throw std::runtime_error("function \"" + text_ + "\": " + node.name + " has no level");
      return found->second;
    }
    case 'c': return node.value;
    case '!': return !evaluate(node.left, levels);
    case '^': return evaluate(node.left, levels) != evaluate(node.right, levels);
    case '*': {
      // both sides are evaluated, so that a missing level is found on every path
      bool left = evaluate(node.left, levels);
      bool right = evaluate(node.right, levels);
      return left && right;
    }
    case '+': {
      bool left = evaluate(node.left, levels);
      bool right = evaluate(node.right, levels);
      return left || right;
    }
  }
  throw std::logic_error("function node without an operator");
}

std::set<std::string> Function::names() const {
  std::set<std::string> found;
  for (const auto& node : nodes_)
    if (node.op == 'n') found.insert(node.name);
  return found;
}

}  // namespace crossrun::liberty
